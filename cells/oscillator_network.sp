* oscillator network: everything of the oscillator core around its three conveyors

.subckt oscillator_network vdd vss mid tap v1 v2 xa xb xc run runb d0 d1 d2 d3 d4

* r1 and r3 with their lead caps: the followers of cc_a, cc_b and cc_c lag
* about 7, 4 and 4 degrees at w0 on the drawn conveyors, which adds excess
* gain. the phase of v1 against v2 is set by the v2 to v1 path alone, so
* cl = 4 pF on r1 cancels most of the lags of cc_a and cc_b there (v1 ahead
* by 88.6 degrees at tt). cl3 = 0.29 pF on r3 then leaves th near 14.4 at
* tt. more lead lowers th at every corner, about 0.56 codes a 0.1 pF; less
* lead raises the code 0 swing, which is 488 mV at fast already.
* rls and rls3 = 1 kohm keep the caps off the x nodes above 30 MHz, so the
* followers keep their phase margin (cc_b: 50 degrees without, 69 with)
xr1 xb mid vss rppd w=2u l=15.16u m=1 b=0
xcl xls mid cap_cmim w=51.6u l=51.6u m=1
xrls xb xls vss rppd w=2u l=7.5u m=1 b=0
xr2 v2 mid vss rppd w=2u l=15.16u m=1 b=0
xr3 xc mid vss rppd w=2u l=15.16u m=1 b=0
xcl3 xls3 mid cap_cmim w=13.8u l=13.8u m=1
xrls3 xc xls3 vss rppd w=2u l=7.5u m=1 b=0

* r4 trim ladder, with its lead cap: the follower lag of cc_a (4.2 ns) in
* the negative resistance term lowers w by sin(lag)*R2/R4, about 5 %;
* ca = 2.2 pF gives r4*ca near 4.2 ns over the middle of the codes
xr4 vdd vss xa mid d0 d1 d2 d3 d4 r4dac
xca xa mid cap_cmim w=38u l=38u m=1

* c1, c2: three 6.66 pf units each, MIM.g allows 5625 um2 a device
* bottom plates on mid keep their substrate capacitance off v1 and v2
xc1a v1 mid cap_cmim w=66.6u l=66.6u m=1
xc1b v1 mid cap_cmim w=66.6u l=66.6u m=1
xc1c v1 mid cap_cmim w=66.6u l=66.6u m=1
xc2a v2 mid cap_cmim w=66.6u l=66.6u m=1
xc2b v2 mid cap_cmim w=66.6u l=66.6u m=1
xc2c v2 mid cap_cmim w=66.6u l=66.6u m=1

* start clamps: v2 on mid, v1 on the tap 50 mV above it, until run
xsw2n v2 runb mid vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xsw2p v2 run mid vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xsw1n v1 runb tap vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xsw1p v1 run tap vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1

* estimated wire loads
xwv1 v1 vss cparasitic c=40f
xwv2 v2 vss cparasitic c=60f
xwxa xa vss cparasitic c=40f
xwxb xb vss cparasitic c=20f
xwxc xc vss cparasitic c=20f
xwmid mid vss cparasitic c=100f

.ends oscillator_network
