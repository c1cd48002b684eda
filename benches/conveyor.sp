* iccii and iccii_soft in isolation: gains, x resistance, delay, compression

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bias sinks
ibref vdd nb 20u
xmnb nb nb 0 0 sg13_hv_nmos w=3u l=1u ng=2
xmba iba nb 0 0 sg13_hv_nmos w=3u l=1u ng=2
xmbs ibs nb 0 0 sg13_hv_nmos w=3u l=1u ng=2

* y through 1 kOhm, x loaded by 2 kOhm, z held on mid by a meter
vin vs mid dc 0 ac 1 sin(0 {amp} 3.98e6)
.param amp=0.2
rin vs y 1k

xplain vdd 0 y xp xp zp mid iba iccii
xrp xp xpl 0 rppd w=2u l=15.16u b=0
vxp xpl mid 0
vzp zp mid 0

xsoft vdd 0 y xs xs zs mid ibs iccii_soft
xrs xs xsl 0 rppd w=2u l=15.16u b=0
vxs xsl mid 0
vzs zs mid 0

.control
save all
op
let idd_ua = -i(vdd)*1e6 - 20
let vos_mv = (v(xp)-v(mid))*1e3
let vos_soft_mv = (v(xs)-v(mid))*1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
echo "vos_soft_mv = $&vos_soft_mv"
print v(xplain.q) v(xsoft.q) v(xplain.sny) v(xplain.spy) v(xplain.sno) v(xplain.spo)

dc vin -0.6 0.6 0.01
let gx = deriv(v(xp))
let gz = deriv(i(vzp))/deriv(i(vxp))
let gzs = deriv(i(vzs))/deriv(i(vxs))
meas dc gain_yx find gx at=0
meas dc gain_xz find gz at=0
meas dc gain_xz_soft find gzs at=0
meas dc x_m55 find v(xp) at=-0.55
meas dc x_p55 find v(xp) at=0.55

ac dec 20 1e5 1e9
let hv = v(xp)/v(y)
let hi = i(vzp)/i(vxp)
let hvs = v(xs)/v(y)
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

tran 2n 6u 0 2n
meas tran iz_pp pp i(vzp) from=3u to=6u
meas tran ix_pp pp i(vxp) from=3u to=6u
meas tran izs_pp pp i(vzs) from=3u to=6u
meas tran ixs_pp pp i(vxs) from=3u to=6u
let comp_soft_pct = 100*(1 - izs_pp/ixs_pp)
let comp_plain_pct = 100*(1 - iz_pp/ix_pp)
echo "comp_plain_pct = $&comp_plain_pct"
echo "comp_soft_pct = $&comp_soft_pct"
.endc
.end
