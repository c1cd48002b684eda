peakreal: detector and comparator threshold with the real conveyors, mid and bias at code 15
.include cells/oscillator_network.sp

* 1 pS from every node to ground, as in the cal deck: at ss and -40 C the operating point
* at vdd = 0 leaves nodes below pivtol, and Sparse keeps a matrix order with far more fill-in
.option rshunt=1e12

.param f0=3.98e6 rsrc=1k
.param tramp=5u ten=8u ton=14u tstart=30u a0=0.17 rate=1e3
.param ramp_in=2u

* the comparator's clock edges end this run in "timestep too small" at
* reltol=3e-4 (at 24 us and 51 us at tt), and not at 1e-4
.option reltol=1e-4
.csparam tstart={tstart} f0={f0} out_high={0.9*vdd}

* supply, enable, detector bias, reference, clock
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
ren en_src en 1k
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vref_src 0 0.2
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk clk_src clk 100
vdump dump_src 0 0
rdump dump_src dump 1k

* code 15
vhigh code_high 0 {vdd}
rc0 code_high d0 1k
rc1 code_high d1 1k
rc2 code_high d2 1k
rc3 code_high d3 1k
rc4 d4 0 1k

xmid vdd 0 mid tap midgen
xbias vdd 0 en ib_a ib_b ib_c bgood run runb bias

* the oscillator with v1 and v2 driven in quadrature through 1 kOhm from
* sources on mid, so that every conveyor carries its own signal and offset
* currents and they all return to mid
xcca vdd 0 v2 xa xa v2 mid ib_a iccii_soft
xccb vdd 0 xa xb xb v1 mid ib_b iccii
xccc vdd 0 v1 xc xc v2 mid ib_c iccii
xnet vdd 0 mid tap v1 v2 xa xb xc run runb d0 d1 d2 d3 d4 oscillator_network
.param pi=3.141592654
bv2 v2_src mid v = min(1, max(0, (time-ton)/ramp_in))*(a0 + rate*max(time-tstart, 0))*sin(2*pi*f0*time)
bv1 v1_src mid v = min(1, max(0, (time-ton)/ramp_in))*(a0 + rate*max(time-tstart, 0))*cos(2*pi*f0*time)
rv2 v2_src v2 {rsrc}
rv1 v1_src v1 {rsrc}

* front end buffer gates
cl1 v1 0 0.1p
cl2 v2 0 0.1p

xpeak vdd 0 v2 ibias dump pk rep peakdet
xcomp vdd 0 pk rep vref clk out strongarm
cout out 0 10f

* probe that only follows the comparator once the ramp has begun
barm armed 0 v = time > {tstart} ? v(out) : 0

.control
save v(out) v(armed) v(clk) v(v2) v(xa) v(mid) v(vdd)
* the run ends at the decision, which saves the clock edges after it
* a decision before the ramp (the turn-on kick can set the latch) must not end the run
stop when v(armed) > $&out_high
tran 1n 85u 0 2n

let half = v(vdd)/2
meas tran out_start avg v(out) from=28u to=29.9u
meas tran tup when v(out)=half rise=1 from=$&tstart
meas tran tclk when v(clk)=half rise=last to=$&tup

* v2 amplitude over the last two periods before the deciding clock edge
let period = 1/f0
let window_start = tclk - 2*period
let window_long = tclk - 4*period
let v2_signal = v(v2) - v(mid)
meas tran v2_high max v2_signal from=$&window_start to=$&tclk
meas tran v2_low min v2_signal from=$&window_start to=$&tclk
let x_error_a = v(xa) + v(v2) - 2*v(mid)
let mid_error = v(mid) - half
meas tran x_dc_a avg x_error_a from=$&window_long to=$&tclk
meas tran v2_dc avg v2_signal from=$&window_long to=$&tclk
meas tran mid_dc avg mid_error from=$&window_long to=$&tclk

let thr = 1e3*(v2_high - v2_low)/2
let err = thr - 200
let x_offset_a_mv = 1e3*x_dc_a
let v2_offset_mv = 1e3*v2_dc
let mid_offset_mv = 1e3*mid_dc
echo "thr_mv = $&thr"
echo "thr_err_mv = $&err"
echo "x_offset_a_mv = $&x_offset_a_mv"
echo "v2_offset_mv = $&v2_offset_mv"
echo "mid_offset_mv = $&mid_offset_mv"
.endc
.end
