.subckt lvlup vdd vss vddd a y
*.pins a:in y:out
* input inverter on the logic supply, core devices
XNI ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives only the gate of XN2
XPI ab a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos width for a centred edge

* cross-coupled pmos latch on vdd, pulled down by thick-oxide nmos
XN1 n1 a vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; 1.08 V on the gate at ss, -40 C must beat XP1 at 3.6 V
XN2 n2 ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; copy of XN1 for the other side
XP1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak, long, so the nmos wins by about ten times
XP2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ; copy of XP1

* logic supply detector
XDN vg vddd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1.08 V on the gate at ss, -40 C pulls vg under 0.1 V against XDP
XDP vg vss vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 ; about 0.8 uA, holds vg at vdd while vddd is absent

* output nor: y follows a, and is held low by vg
XPG yp vg vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; series pair twice the width of a plain inverter's pmos
XPO y n1 yp vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; drives the ladder switches and the comparator clock
XNO y n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; output low
XNG y vg vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; output low while vddd is absent
.ends
