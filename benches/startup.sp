startup: supply ramp and enable edge at code 0
.include cells/oscillator.sp
.include cells/quadosc.sp

.param tramp=5u ten=10u
.csparam ten={ten}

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

* bias current and reference
vib ib_src 0 {vdd}
iib ib_src ibias 10u
rib ib_src ibias 1meg
vvref vref_src 0 0.2
rvref vref_src vref 1k

xq vdd 0 vddd en clk ibias vref v1 v2 code0 code1 code2 code3 code4 cmp bgood quadosc

* front end buffer gates and logic inputs
cl1 v1 0 0.1p
cl2 v2 0 0.1p
ccmp cmp 0 5f
cbg bgood 0 5f

.control
save v(v1) v(v2) v(xq.mid) i(vsup)
tran 2n 50u 0 2n

let dv = v(v2) - v(xq.mid)
meas tran vhigh max dv from=45u to=50u
meas tran vlow min dv from=45u to=50u
let amp = (vhigh - vlow) / 2
let level = 0.9 * amp
let depth = -level
meas tran tup when dv=level rise=1
meas tran tdown when dv=depth fall=1
* the earlier of the two crossings; ngspice reads < as a redirection
let t90 = tup * (tup le tdown) + tdown * (tup gt tdown)
let t90_us = (t90 - ten) * 1e6
let amp_init_mv = amp * 1e3

meas tran isup avg i(vsup) from=40u to=50u
let idd_ma = -isup * 1e3
meas tran mid_pp pp v(xq.mid) from=45u to=50u
let mid_ripple_mv = mid_pp * 1e3

echo "t90_us = $&t90_us"
echo "amp_init_mv = $&amp_init_mv"
echo "idd_ma = $&idd_ma"
echo "mid_ripple_mv = $&mid_ripple_mv"
.endc
.end
