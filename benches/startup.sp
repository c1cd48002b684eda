startup: supply ramp and enable edge at code 0
.include cells/oscillator.sp
.include cells/quadosc.sp

* 1 pS from every node to ground, as in the cal deck: at ss and -40 C the operating point
* at vdd = 0 leaves nodes below pivtol, and Sparse keeps a matrix order with far more fill-in
.option rshunt=1e12

.param tramp=5u ten=10u
.csparam ten={ten} vsupply={vdd}

* supplies
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupd vsupd 0 pwl(0 0 {tramp} {vddd})
rsupd vsupd vddd 1

* enable, clock, code 0 from the logic
ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
ren en_src en 1k
vclk clk_src 0 0
rclk clk_src clk 100
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k

* bias current, its 10 Mohm source impedance returned at the pin's own 1 V level
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vref_src 0 0.2
rvref vref_src vref 1k

* detector dump held low
vdmp dump_src 0 0
rdmp dump_src dump 100

xq vdd 0 vddd en clk dump ibias vref v1 v2 code0 code1 code2 code3 code4 cmp bgood quadosc

* front end buffer gates and logic inputs
cl1 v1 0 0.1p
cl2 v2 0 0.1p
ccmp cmp 0 5f
cbg bgood 0 5f

.control
save v(v1) v(v2) v(xq.mid) v(xq.run) v(vdd) v(xq.xa) v(xq.xosc.xb) v(xq.xosc.xc) i(vsup)
tran 2n 50u 0 2n

let dv = v(v2) - v(xq.mid)
meas tran vhigh max dv from=45u to=50u
meas tran vlow min dv from=45u to=50u
let amp = (vhigh - vlow) / 2
let level = 0.9 * amp
let depth = -level
* the conveyors' own turn-on kicks v2 while the clamps still hold it, so the
* crossings are taken once run releases the clamps
let half = vsupply / 2
meas tran trun when v(xq.run)=half rise=1
meas tran tup when dv=level rise=1 from=$&trun
meas tran tdown when dv=depth fall=1 from=$&trun
* the earlier of the two crossings; ngspice reads < as a redirection
let t90 = tup * (tup le tdown) + tdown * (tup gt tdown)
let t90_us = (t90 - ten) * 1e6
let amp_init_mv = amp * 1e3

meas tran isup avg i(vsup) from=40u to=50u
let idd_ma = -isup * 1e3
meas tran mid_pp pp v(xq.mid) from=45u to=50u
let mid_ripple_mv = mid_pp * 1e3

* dc of mid and of each x node less -y, over the whole cycles in the same window
meas tran cycle_start when dv=0 rise=1 from=45u
meas tran cycle_stop when dv=0 rise=last from=45u to=50u
let mid_error = v(xq.mid) - v(vdd)/2
let x_error_a = v(xq.xa) + v(v2) - 2*v(xq.mid)
let x_error_b = v(xq.xosc.xb) + v(xq.xa) - 2*v(xq.mid)
let x_error_c = v(xq.xosc.xc) + v(v1) - 2*v(xq.mid)
meas tran mid_dc avg mid_error from=$&cycle_start to=$&cycle_stop
meas tran x_dc_a avg x_error_a from=$&cycle_start to=$&cycle_stop
meas tran x_dc_b avg x_error_b from=$&cycle_start to=$&cycle_stop
meas tran x_dc_c avg x_error_c from=$&cycle_start to=$&cycle_stop
let mid_offset_signed_mv = mid_dc * 1e3
let mid_offset_mv = abs(mid_offset_signed_mv)
let x_offset_a_mv = x_dc_a * 1e3
let x_offset_b_mv = x_dc_b * 1e3
let x_offset_c_mv = x_dc_c * 1e3

echo "t90_us = $&t90_us"
echo "amp_init_mv = $&amp_init_mv"
echo "idd_ma = $&idd_ma"
echo "mid_ripple_mv = $&mid_ripple_mv"
echo "mid_offset_mv = $&mid_offset_mv"
echo "mid_offset_signed_mv = $&mid_offset_signed_mv"
echo "x_offset_a_mv = $&x_offset_a_mv"
echo "x_offset_b_mv = $&x_offset_b_mv"
echo "x_offset_c_mv = $&x_offset_c_mv"
.endc
.end
