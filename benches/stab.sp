stab: follower loop gain of cc_a, cc_b and cc_c in place, codes 0 and 31
.include cells/oscillator_network.sp

.param code=0

* supply, enable, detector bias
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg

* both ends of the ladder: every bit low or every bit high
vcode code_src 0 {code*vdd/31}
rc0 code_src d0 1k
rc1 code_src d1 1k
rc2 code_src d2 1k
rc3 code_src d3 1k
rc4 code_src d4 1k

xmid vdd 0 mid tap midgen
xbias vdd 0 en ib_a ib_b ib_c bgood run runb bias

* conveyors, each loop opened by a series source from x to its sense pin
xcca vdd 0 v2 xa xa_s v2 mid ib_a iccii_soft
xccb vdd 0 xa xb xb_s v1 mid ib_b iccii
xccc vdd 0 v1 xc xc_s v2 mid ib_c iccii
vinja xa_s xa dc 0 ac 0
vinjb xb_s xb dc 0 ac 0
vinjc xc_s xc dc 0 ac 0

xnet vdd 0 mid tap v1 v2 xa xb xc run runb d0 d1 d2 d3 d4 oscillator_network
xpk vdd 0 v2 ibias 0 pk rep peakdet

* front end buffer gates
cload1 v1 0 0.1p
cload2 v2 0 0.1p

* v1 and v2 integrate, so the bench holds their operating point on mid with
* inductors that are open above 1 MHz and leave the loop crossover untouched
lhold1 v1 mid 1
lhold2 v2 mid 1
.nodeset v(v1)={vdd/2} v(v2)={vdd/2} v(xa)={vdd/2} v(xb)={vdd/2} v(xc)={vdd/2} v(mid)={vdd/2}

.control
save xa xa_s xb xb_s xc xc_s mid vdd bgood run xbias.vn
foreach level 0 31
  alterparam code=$level
  reset
  op
  let mid_offset_mv = 1e3*(v(mid) - v(vdd)/2)
  echo "code_{$level}_mid_offset_mv = $&mid_offset_mv"
  print v(bgood) v(run) v(xbias.vn) v(xa) v(xb) v(xc)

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
