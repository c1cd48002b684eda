corestab: follower loop gain of the conveyor core alone, codes 0 and 31

.param code=0

* bias current that the bias cell gives each conveyor at tt, slow and fast,
* read on the whole circuit at each corner; the corner is told by its supply
.param ibias={vdd < 3.15 ? 14.3u : vdd > 3.45 ? 28.6u : 20.1u}

* supply, mid, bias
* mid is ideal. With midgen in its place, cc_a reads about 4.5 degrees more
* at code 31, so this bench is the harder case.
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
iiba ib_a 0 {ibias}
iibb ib_b 0 {ibias}
iibc ib_c 0 {ibias}

* conveyors, each loop opened by a series source from x to its sense pin
xcca vdd 0 v2 xa xa_s v2 mid ib_a iccii_soft
xccb vdd 0 xa xb xb_s v1 mid ib_b iccii
xccc vdd 0 v1 xc xc_s v2 mid ib_c iccii
vinja xa_s xa dc 0 ac 0
vinjb xb_s xb dc 0 ac 0
vinjc xc_s xc dc 0 ac 0

* r1 with its lead cap, r2, r3 with its lead cap
xr1 xb mid 0 rppd w=2u l=15.16u m=1 b=0
xrls xb xls 0 rppd w=2u l=7.5u m=1 b=0
xcl xls mid cap_cmim w=51.6u l=51.6u m=1
xr2 v2 mid 0 rppd w=2u l=15.16u m=1 b=0
xr3 xc mid 0 rppd w=2u l=15.16u m=1 b=0
xrls3 xc xls3 0 rppd w=2u l=7.5u m=1 b=0
xcl3 xls3 mid cap_cmim w=13.8u l=13.8u m=1

* r4 ladder, its conducting path only: the fixed part, five switches on and,
* at code 31, the units of all five bits. The switches are the ladder's own
* transmission gates. Four stay on, the fifth pair swaps bypass for series
* switch as a bit does. The units are one rppd of their 465 ohm.
vbit bit 0 {code*vdd/31}
vbitb bitb 0 {vdd - code*vdd/31}
xrf xa n0 0 rppd w=2u l=12.83u m=1 b=0
xsp1 n0 0 n1 n1 sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xsn1 n0 vdd n1 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xsp2 n1 0 n2 n2 sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xsn2 n1 vdd n2 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xsp3 n2 0 n3 n3 sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xsn3 n2 vdd n3 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xsp4 n3 0 n4 n4 sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xsn4 n3 vdd n4 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xbp n4 bit mid mid sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xbn n4 bitb mid 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xtp n4 bitb m4 m4 sg13_hv_pmos w=480u l=0.45u ng=96 m=1
xtn n4 bit m4 0 sg13_hv_nmos w=160u l=0.45u ng=32 m=1
xunits m4 mid 0 rppd w=16u l=28.4u m=1 b=0
xca xa mid cap_cmim w=38u l=38u m=1

* c1, c2
xc1a v1 mid cap_cmim w=66.6u l=66.6u m=1
xc1b v1 mid cap_cmim w=66.6u l=66.6u m=1
xc1c v1 mid cap_cmim w=66.6u l=66.6u m=1
xc2a v2 mid cap_cmim w=66.6u l=66.6u m=1
xc2b v2 mid cap_cmim w=66.6u l=66.6u m=1
xc2c v2 mid cap_cmim w=66.6u l=66.6u m=1

* estimated wire loads of the oscillator network
xwv1 v1 0 cparasitic c=40f
xwv2 v2 0 cparasitic c=60f
xwxa xa 0 cparasitic c=40f
xwxb xb 0 cparasitic c=20f
xwxc xc 0 cparasitic c=20f

* v1 and v2 integrate, so their operating point is held on mid by inductors
* that are open above 1 MHz and leave the loop crossover untouched
lhold1 v1 mid 1
lhold2 v2 mid 1
.nodeset v(v1)={vdd/2} v(v2)={vdd/2} v(xa)={vdd/2} v(xb)={vdd/2} v(xc)={vdd/2}

.control
save xa xa_s xb xb_s xc xc_s mid
foreach level 0 31
  alterparam code=$level
  reset
  op
  print v(xa) v(xb) v(xc) v(mid)

  alter vinja acmag=1
  ac dec 40 1e5 2e9
  let loop = -v(xa)/v(xa_s)
  wrdata stab_a_code{$level}.txt real(loop) imag(loop)
  alter vinja acmag=0

  alter vinjb acmag=1
  ac dec 40 1e5 2e9
  let loop = -v(xb)/v(xb_s)
  wrdata stab_b_code{$level}.txt real(loop) imag(loop)
  alter vinjb acmag=0

  alter vinjc acmag=1
  ac dec 40 1e5 2e9
  let loop = -v(xc)/v(xc_s)
  wrdata stab_c_code{$level}.txt real(loop) imag(loop)
  alter vinjc acmag=0
end
.endc
.end
