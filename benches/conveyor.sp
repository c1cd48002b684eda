* iccii and iccii_soft: gains, x resistance, delay, compression
.param cell_soft=0

vdd vdd 0 {vdd}
xrt vdd mid 0 rppd w=2u l=40u b=0
xrb mid 0 0 rppd w=2u l=40u b=0
xcm mid 0 cap_cmim w=30u l=30u

* bias sink
xmib ib nb 0 0 sg13_hv_nmos w=2u l=1u ng=2
xmnb nb nb 0 0 sg13_hv_nmos w=2u l=1u ng=2
ibref vdd nb 20u

* stimulus through 1 kOhm
vin vs mid dc 0 ac 1 sin(0 {amp} 4e6)
rin vs y 1k
.param amp=0

xdut vdd 0 y x x z mid ib iccii
xrl x xl 0 rppd w=2u l=7.1u b=0
vxl xl mid 0
vzm z zt 0
ezt zt 0 mid 0 1

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6 - 20
echo "idd_ua = $&idd_ua"
let vos_mv = (v(x)-v(mid))*1e3
echo "vos_mv = $&vos_mv"
let iz_dc_ua = i(vzm)*1e6
echo "iz_dc_ua = $&iz_dc_ua"
print v(mid) v(x) v(xdut.q) v(xdut.p) v(xdut.spo) v(xdut.sno) v(xdut.sny) v(xdut.spy)

dc vin -0.6 0.6 0.01
let gv = deriv(v(x))
let gi = deriv(i(vzm))/deriv(i(vxl))
meas dc gain_v find gv at=0
meas dc gain_i find gi at=0
meas dc vx_lo find v(x) at=-0.55
meas dc vx_hi find v(x) at=0.55
meas dc mid_dc find v(mid) at=0
let swing_lo = vx_lo - mid_dc
let swing_hi = vx_hi - mid_dc
echo "x_at_minus_0p55 = $&swing_hi"
echo "x_at_plus_0p55 = $&swing_lo"

ac dec 20 1e4 1e9
let hv = v(x)/v(y)
let hi = i(vzm)/i(vxl)
let hz = i(vzm)*2000/v(y)
meas ac gv_lf find mag(hv) at=1e4
meas ac ph_v4 find ph(hv) at=4e6
meas ac ph_i4 find ph(hi) at=4e6
meas ac ph_z4 find ph(hz) at=4e6
meas ac gi_4 find mag(hi) at=4e6
let delay_v_ns = (180 - abs(ph_v4*180/pi))/(360*4e6)*1e9
let delay_i_ns = -ph_i4/(2*pi*4e6)*1e9
let delay_yz_ns = -(ph_z4)/(2*pi*4e6)*1e9
echo "delay_yx_ns = $&delay_v_ns"
echo "delay_xz_ns = $&delay_i_ns"
echo "delay_yz_ns = $&delay_yz_ns"
.endc
.end
