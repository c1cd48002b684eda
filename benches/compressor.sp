compressor: describing-function conductance of the iccii_soft compressor against the swing at z

.param amp=0.05 f0=3.98e6 rsrc=50
.csparam f0={f0} rsrc={rsrc}

* supply, enable, mid
* mid comes from half of vdd through 100 Ohm, as in the conveyor bench
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
vmid mid_src 0 {vdd/2}
rmid mid_src mid 100
xbias vdd 0 en ib_a ib_b ib_c bgood run runb bias

* soft conveyor with y held on mid, so that x stays on mid and z carries the compressor
* and the output stage's own conductance
ry mid y 1k
xsoft vsoft 0 y x x z mid ib_a iccii_soft
vdd_meter vdd vsoft 0
xrx x xl 0 rppd w=2u l=15.16u b=0
rxl xl mid 1m

* plain conveyor in the same setting, whose z current is taken off the soft one's
ryp mid yp 1k
xplain vdd 0 yp xp xp zp mid ib_b iccii
xrxp xp xpl 0 rppd w=2u l=15.16u b=0
rxpl xpl mid 1m

* sines about mid into both z nodes through the source resistance
vz zsrc mid dc 0 sin(0 {amp} {f0})
rz zsrc z {rsrc}
vzp zsrcp mid dc 0 sin(0 {amp} {f0})
rzp zsrcp zp {rsrc}

.control
save v(z) v(zsrc) v(zp) v(zsrcp) v(mid) i(vdd_meter)
set gprev = -1
set mono = 1
foreach mv 50 100 200 300 460 600 800
  alterparam amp = {$mv/1000}
  reset
  tran 2n 5.01508u 0 2n

  * fundamentals over 8 cycles after 3 us, for zlp to settle
  let wt = 2*pi*f0*time
  let vzm = v(z) - v(mid)
  let iz = (v(zsrc) - v(z) - v(zsrcp) + v(zp))/rsrc
  let vs = vzm*sin(wt)
  let vc = vzm*cos(wt)
  let is = iz*sin(wt)
  let ic = iz*cos(wt)
  meas tran avs integ vs from=3u to=5.01508u
  meas tran avc integ vc from=3u to=5.01508u
  meas tran ais integ is from=3u to=5.01508u
  meas tran aic integ ic from=3u to=5.01508u
  meas tran idd avg i(vdd_meter) from=3u to=5.01508u

  * conductance and susceptance as fractions of 1/R2, R2 = 2 kOhm
  let vsq = avs^2 + avc^2
  let grel = 2000*(ais*avs + aic*avc)/vsq
  let brel = 2000*(aic*avs - ais*avc)/vsq
  let vamp = 1000*sqrt(vsq)*f0/4
  echo "g_{$mv}_rel = $&grel"
  echo "b_{$mv}_rel = $&brel"
  echo "amp_{$mv}_mv = $&vamp"
  if grel le $gprev
    set mono = 0
  end
  set gprev = "$&grel"
  set g_$mv = "$&grel"
end

* linear term, the cubic part taken out of the two smallest swings
let g_lin = (4*$g_50 - $g_100)/3
echo "g_lin_rel = $&g_lin"

* the soft conveyor's own supply current, compressor included
let idd_ua = 1e6*idd
echo "idd_soft_ua = $&idd_ua"
echo "monotonic = $mono"
.endc
.end
