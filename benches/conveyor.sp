* iccii and iccii_soft in isolation: gains, x resistance, delay, compression

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bias sinks
ibref vdd nb 20u
xmnb nb nb 0 0 sg13_hv_nmos w=3u l=1u ng=2
xmba iba nb 0 0 sg13_hv_nmos w=3u l=1u ng=2
xmbs ibs nb 0 0 sg13_hv_nmos w=3u l=1u ng=2
xmbh ibh nb 0 0 sg13_hv_nmos w=3u l=1u ng=2

* y through 1 kOhm, x loaded by 2 kOhm; the plain z held on mid by a meter,
* the soft z on y as cc_a has it, so its cubic conductance sees the swing
vin vs mid dc 0 ac 1 sin(0 {amp} 3.98e6)
.param amp=0.2
rin vs y 1k

xplain vdd 0 y xp xp zp mid iba iccii
xrp xp xpl 0 rppd w=2u l=15.16u b=0
vxp xpl mid 0
vzp zp mid 0

vins ys mid dc 0 ac 1 sin(0 {amp} 3.98e6)
xsoft vdds 0 ys xs xs zs mid ibs iccii_soft
* a second soft conveyor at twice the swing, as at the initial code
vinh yh mid dc 0 sin(0 {2*amp} 3.98e6)
xsofth vdds 0 yh xh xh zh mid ibh iccii_soft
xrh xh xhl 0 rppd w=2u l=15.16u b=0
vxh xhl mid 0
vzh zh yh 0
xrs xs xsl 0 rppd w=2u l=15.16u b=0
vxs xsl mid 0
vzs zs ys 0

.control
save all
op
let idd_ua = -i(vdd)*1e6 - 20
let idd_soft_ua = -i(vdds)*1e6/2
let vos_mv = (v(xp)-v(mid))*1e3
let vos_soft_mv = (v(xs)-v(mid))*1e3
echo "idd_ua = $&idd_ua"
echo "idd_soft_ua = $&idd_soft_ua"
echo "vos_mv = $&vos_mv"
echo "vos_soft_mv = $&vos_soft_mv"
print v(xplain.q) v(xsoft.q) v(xplain.sny) v(xplain.spy) v(xplain.sno) v(xplain.spo)

dc vin -0.6 0.6 0.01
let gx = deriv(v(xp))/deriv(v(y))
let gz = deriv(i(vzp))/deriv(i(vxp))
meas dc gain_yx find gx at=0
meas dc gain_xz find gz at=0
meas dc x_m55 find v(xp) at=-0.55
meas dc x_p55 find v(xp) at=0.55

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

tran 1n 6.2u 0 1n
* fundamentals by correlation over 12 whole cycles
let wt = 2*pi*3.98e6*time
let zs_s = i(vzs)*sin(wt)
let zs_c = i(vzs)*cos(wt)
let xs_s = i(vxs)*sin(wt)
let xs_c = i(vxs)*cos(wt)
let zp_s = i(vzp)*sin(wt)
let zp_c = i(vzp)*cos(wt)
let xp_s = i(vxp)*sin(wt)
let xp_c = i(vxp)*cos(wt)
meas tran a1 integ zs_s from=3u to=6.01508u
meas tran a2 integ zs_c from=3u to=6.01508u
meas tran a3 integ xs_s from=3u to=6.01508u
meas tran a4 integ xs_c from=3u to=6.01508u
meas tran a5 integ zp_s from=3u to=6.01508u
meas tran a6 integ zp_c from=3u to=6.01508u
meas tran a7 integ xp_s from=3u to=6.01508u
meas tran a8 integ xp_c from=3u to=6.01508u
let zh_s = i(vzh)*sin(wt)
let zh_c = i(vzh)*cos(wt)
let xh_s = i(vxh)*sin(wt)
let xh_c = i(vxh)*cos(wt)
meas tran b1 integ zh_s from=3u to=6.01508u
meas tran b2 integ zh_c from=3u to=6.01508u
meas tran b3 integ xh_s from=3u to=6.01508u
meas tran b4 integ xh_c from=3u to=6.01508u
let comp_soft_2x_pct = 100*(1 - sqrt(b1^2+b2^2)/sqrt(b3^2+b4^2))
echo "comp_soft_2x_pct = $&comp_soft_2x_pct"
let comp_soft_pct = 100*(1 - sqrt(a1^2+a2^2)/sqrt(a3^2+a4^2))
let comp_plain_pct = 100*(1 - sqrt(a5^2+a6^2)/sqrt(a7^2+a8^2))
echo "comp_plain_pct = $&comp_plain_pct"
echo "comp_soft_pct = $&comp_soft_pct"
.endc
.end
