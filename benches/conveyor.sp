conveyor: iccii and iccii_soft in isolation, gains over the swing, x resistance, lag, compression

.param amp=0.2 f0=3.98e6

* supply, enable, mid
* mid is only the reference of the sweeps here and comes from half of vdd
* through 100 Ohm, because behind the midgen divider the operating point fails at slow
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
vmid mid_src 0 {vdd/2}
rmid mid_src mid 100
xbias vdd 0 en ib_a ib_b ib_c bgood run runb bias

* own supply meters
vddp vdd vddp 0
vdds vdd vdds 0
vddh vdd vddh 0

* plain conveyor: y through 1 kOhm, x on r1 to mid, z held on mid by a meter
vin vs mid dc 0 ac 1 sin(0 {amp} {f0})
rin vs y 1k
xplain vddp 0 y xp_pin xp zp mid ib_b iccii
vmxp xp_pin xp 0
xrp xp xpl 0 rppd w=2u l=15.16u b=0
vxp xpl mid 0
vzp zp mid 0
ixp mid xp dc 0

* soft conveyor with z on y as cc_a has it, so that its cubic conductance sees
* the swing. y is fed through 100 Ohm because the z current returns through it
rins vs ys 100
xsoft vdds 0 ys xs_pin xs ys_z mid ib_a iccii_soft
vmxs xs_pin xs 0
vzs ys_z ys 0
xrs xs xsl 0 rppd w=2u l=15.16u b=0
vxs xsl mid 0
ixs mid xs dc 0

* a second soft conveyor at twice the swing, as at the initial code
vinh vh mid dc 0 sin(0 {2*amp} {f0})
rinh vh yh 100
xsofth vddh 0 yh xh xh yh_z mid ib_c iccii_soft
vzh yh_z yh 0
xrh xh xhl 0 rppd w=2u l=15.16u b=0
vxh xhl mid 0

.control
save all
op
let idd_ua = i(vddp)*1e6
let idd_soft_ua = i(vdds)*1e6
let vos_mv = 1e3*(v(xp) - v(mid))
let vos_soft_mv = 1e3*(v(xs) + v(ys) - 2*v(mid))
echo "idd_ua = $&idd_ua"
echo "idd_soft_ua = $&idd_soft_ua"
echo "vos_mv = $&vos_mv"
echo "vos_soft_mv = $&vos_soft_mv"

* static sweeps: y over the swing, then a current into each x
dc vin -0.9 0.9 5m
let yp = v(y) - v(mid)
let xpv = v(xp) - v(mid)
let ys_v = v(ys) - v(mid)
let xs_v = v(xs) - v(mid)
wrdata conveyor_swing.txt yp xpv i(vmxp) i(vzp) ys_v xs_v
dc ixp -100u 100u 2u
let xpv = v(xp) - v(mid)
let yp = v(y) - v(mid)
wrdata conveyor_rx.txt i(vmxp) xpv yp
dc ixs -100u 100u 2u
let xs_v = v(xs) - v(mid)
let ys_v = v(ys) - v(mid)
wrdata conveyor_rx_soft.txt i(vmxs) xs_v ys_v

* lag at w0
ac dec 20 1e5 1e9
let hv = v(xp)/v(y)
let hi = i(vzp)/i(vxp)
let hvs = v(xs)/v(ys)
let his = i(vzs)/i(vxs)
let mhv = mag(hv)
let phv = 180/pi*cph(hv)
let mhi = mag(hi)
let phi = 180/pi*cph(hi)
let mhis = mag(his)
let phis = 180/pi*cph(his)
let phvs = 180/pi*cph(hvs)
meas ac gyx_4m find mhv at=3.98e6
meas ac phyx_4m find phv at=3.98e6
meas ac gxz_4m find mhi at=3.98e6
meas ac phxz_4m find phi at=3.98e6
meas ac gxz_soft_4m find mhis at=3.98e6
meas ac phxz_soft_4m find phis at=3.98e6
meas ac phyx_soft_4m find phvs at=3.98e6

* compression of the current paths, fundamentals over 12 whole cycles
tran 1n 6.2u 0 1n
let wt = 2*pi*3.98e6*time
let zs_s = i(vzs)*sin(wt)
let zs_c = i(vzs)*cos(wt)
let xs_s = i(vxs)*sin(wt)
let xs_c = i(vxs)*cos(wt)
let zp_s = i(vzp)*sin(wt)
let zp_c = i(vzp)*cos(wt)
let xp_s = i(vxp)*sin(wt)
let xp_c = i(vxp)*cos(wt)
let zh_s = i(vzh)*sin(wt)
let zh_c = i(vzh)*cos(wt)
let xh_s = i(vxh)*sin(wt)
let xh_c = i(vxh)*cos(wt)
meas tran a1 integ zs_s from=3u to=6.01508u
meas tran a2 integ zs_c from=3u to=6.01508u
meas tran a3 integ xs_s from=3u to=6.01508u
meas tran a4 integ xs_c from=3u to=6.01508u
meas tran a5 integ zp_s from=3u to=6.01508u
meas tran a6 integ zp_c from=3u to=6.01508u
meas tran a7 integ xp_s from=3u to=6.01508u
meas tran a8 integ xp_c from=3u to=6.01508u
meas tran b1 integ zh_s from=3u to=6.01508u
meas tran b2 integ zh_c from=3u to=6.01508u
meas tran b3 integ xh_s from=3u to=6.01508u
meas tran b4 integ xh_c from=3u to=6.01508u
let comp_soft_pct = 100*(1 - sqrt(a1^2+a2^2)/sqrt(a3^2+a4^2))
let comp_plain_pct = 100*(1 - sqrt(a5^2+a6^2)/sqrt(a7^2+a8^2))
let comp_soft_2x_pct = 100*(1 - sqrt(b1^2+b2^2)/sqrt(b3^2+b4^2))
echo "comp_plain_pct = $&comp_plain_pct"
echo "comp_soft_pct = $&comp_soft_pct"
echo "comp_soft_2x_pct = $&comp_soft_2x_pct"
.endc
.end
