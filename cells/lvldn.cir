.subckt lvldn vdd vss vddd a y
*.pins a:in y:out
* ratioed first stage: the thick-oxide nmos takes the 3.3 V input, a core
* pmos held on pulls up to vddd, so no thin oxide sees the analog supply
XN1 n1 a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; strong against the load even at ss
XP1 n1 vss vddd vddd sg13_lv_pmos w=0.15u l=2u ng=1 ; weak load, a few uA while a is high
* core buffer: y follows a
XN2 y n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores the ratioed level
XP2 y n1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the logic input
.ends
