.subckt peakdet vdd vss v2 xa mid ibias pk rep
*.pins v2:in xa:in mid:in ibias:in pk:out rep:out

* bias mirror
XM0 ibias ibias vss vss sg13_hv_nmos w=20u l=4u ng=20 ; diode for the 10 uA input, 0.5 uA a finger
XM4 pk ibias vss vss sg13_hv_nmos w=1u l=10u ng=1 ; hold discharge, 0.2 uA
XM5 rep ibias vss vss sg13_hv_nmos w=3u l=10u ng=3 ; replica sink, three times the hold discharge

* full-wave followers and hold
XM1 vdd v2 pk vss sg13_hv_nmos w=4u l=1u ng=1 ; follower on v2, small to keep v2 load near 10 fF
XM2 vdd xa pk vss sg13_hv_nmos w=4u l=1u ng=1 ; follower on xa, matches XM1
XC1 pk vss cap_cmim w=68u l=68u ; hold, 6.9 pF gives 7 us droop at 200 mV
XM3 vdd mid rep vss sg13_hv_nmos w=4u l=1u ng=1 ; replica follower, same size as XM1
XC2 rep vss cap_cmim w=32u l=32u ; 1.5 pF, absorbs the sampling switch kick
.ends
