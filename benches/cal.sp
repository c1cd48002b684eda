cal: whole circuit with the calibration logic acting
.include cells/oscillator.sp
.include cells/quadosc.sp

* 1 pS from every node to ground. At ss and -40 C the operating point at vdd = 0 leaves
* nodes below pivtol, and Sparse keeps a matrix order with six times the fill-in for the
* whole run, which doubles its time
.option rshunt=1e12

.param tramp=2u ten=3u trst=4u
.csparam trst={trst}

* supplies
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupd vsupd 0 pwl(0 0 {tramp} {vddd})
rsupd vsupd vddd 1

* enable before reset release, 1 MHz clock
ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 1u 2n 2n 498n 1u)
rclk clk_src clk 100

* bias current, its 10 Mohm source impedance returned at the pin's own 1 V level
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vref_src 0 0.2
rvref vref_src vref 1k

xq vdd 0 vddd en strobe dump ibias vref v1 v2 code0 code1 code2 code3 code4 cmp bgood quadosc

* front end buffer gates
cl1 v1 0 0.1p
cl2 v2 0 0.1p

* calibration logic, bridged at half of vddd with standard-cell edges
ain [clk rst_n en bgood cmp] [dclk drst den dbgood dcmp] inbridge
.model inbridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
* the input queue holds more than the 2/(1 MHz * 2 ns) = 1000 events of one
* clock period at the largest step, as d_cosim advises for clocked logic
alogic [dclk drst den dbgood dcmp] [dc4 dc3 dc2 dc1 dc0 ddone dstrobe ddump] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/quadosc_cal.vvp"] queue_size=1024
aout [dc0 dc1 dc2 dc3 dc4 ddone dstrobe ddump] [lc0 lc1 lc2 lc3 lc4 done lstrobe ldump] outbridge
.model outbridge dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p
rc0 lc0 code0 500
rc1 lc1 code1 500
rc2 lc2 code2 500
rc3 lc3 code3 500
rc4 lc4 code4 500
rstrobe lstrobe strobe 100
rdump ldump dump 100
ccmp cmp 0 5f
cbg bgood 0 5f
cdone done 0 5f

* replicas of r1 and c1 for w0 of this run
vrr rr 0 1
xrrep rr 0 0 rppd w=2u l=15.16u m=1 b=0
vcr cr 0 sin(0 0.1 4meg)
xcrep1 cr 0 cap_cmim w=66.6u l=66.6u m=1
xcrep2 cr 0 cap_cmim w=66.6u l=66.6u m=1
xcrep3 cr 0 cap_cmim w=66.6u l=66.6u m=1

.control
save v(v1) v(v2) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vrr) i(vcr)
tran 2n 228u 0 2n

meas tran tdone when v(done)=0.5 rise=1
let done_us = (tdone - trst) * 1e6
meas tran b0 find v(code0) at=227.5u
meas tran b1 find v(code1) at=227.5u
meas tran b2 find v(code2) at=227.5u
meas tran b3 find v(code3) at=227.5u
meas tran b4 find v(code4) at=227.5u
let code = (b0 gt 0.5) + 2 * (b1 gt 0.5) + 4 * (b2 gt 0.5) + 8 * (b3 gt 0.5) + 16 * (b4 gt 0.5)

meas tran irr avg i(vrr) from=100u to=110u
let r_replica_ohm = -1 / irr
meas tran icr pp i(vcr) from=100u to=110u
let c_replica_pf = icr / 2 / (2 * pi * 4e6 * 0.1) * 1e12

echo "done_us = $&done_us"
echo "code = $&code"
echo "r_replica_ohm = $&r_replica_ohm"
echo "c_replica_pf = $&c_replica_pf"
wrdata cal_wave.txt v(v1) v(v2) v(done)
.endc
.end
