supply_order: vddd first, vdd over 1 ms, en at half of vdd, whole circuit with the logic
.include cells/oscillator.sp
.include cells/quadosc.sp

.param tup=20u tramp=1m ten=520u tclk=1030u trst=1040u tend=1240u
.csparam ten={ten} trst={trst} tend={tend}

* logic supply first, then the analog supply
vsupd vsupd 0 pwl(0 0 5u {vddd})
rsupd vsupd vddd 1
vsup vsup 0 pwl(0 0 {tup} 0 {tup+tramp} {vdd})
rsup vsup vdd 0.5

* en at half of vdd, clock and reset release once vdd is up
ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vddd} {tclk} 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

* bias current, its 10 Mohm source impedance returned at the pin's own 1 V level, and reference
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vref_src 0 0.2
rvref vref_src vref 1k

xq vdd 0 vddd en strobe dump ibias vref v1 v2 code0 code1 code2 code3 code4 cmp bgood quadosc

* front end buffer gates
cl1 v1 0 0.1p
cl2 v2 0 0.1p

* calibration logic, as in the cal bench
ain [clk rst_n en bgood cmp] [dclk drst den dbgood dcmp] inbridge
.model inbridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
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

.control
save v(vdd) v(vddd) v(v1) v(v2) v(bgood) v(xq.mid) v(xq.tap) v(xq.run) v(xq.en_hv) v(xq.strobe_hv)
+ v(xq.d0) v(xq.d1) v(xq.d2) v(xq.d3) v(xq.d4)
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
* one step limit for the whole run: 20 ns lets the quiet ramp pass quickly,
* and the oscillator's own error control takes shorter steps once it runs
tran 2n $&tend 0 20n

* bias-good against vdd
let bghalf = v(bgood) - 0.5*v(vddd)
meas tran tbg when bghalf=0 rise=1 from=10u
meas tran bgood_vdd_v find v(vdd) at=tbg
let runhalf = v(xq.run) - 0.5*v(vdd)
meas tran trun when runhalf=0 rise=1 from=10u

* shifter outputs before their inputs
meas tran en_early max v(xq.en_hv) from=0 to=520u
meas tran strobe_early max v(xq.strobe_hv) from=0 to=1030u
meas tran en_awake max v(xq.en_hv) from=330u to=520u
meas tran strobe_awake max v(xq.strobe_hv) from=330u to=1030u
meas tran c0e max v(xq.d0) from=0 to=1040u
meas tran c1e max v(xq.d1) from=0 to=1040u
meas tran c2e max v(xq.d2) from=0 to=1040u
meas tran c3e max v(xq.d3) from=0 to=1040u
meas tran c4e max v(xq.d4) from=0 to=1040u
let code_early = c0e
let code_early = (c1e gt code_early)*c1e + (c1e le code_early)*code_early
let code_early = (c2e gt code_early)*c2e + (c2e le code_early)*code_early
let code_early = (c3e gt code_early)*c3e + (c3e le code_early)*code_early
let code_early = (c4e gt code_early)*c4e + (c4e le code_early)*code_early
let en_hv_early_v = en_early
let strobe_hv_early_v = strobe_early
let code_hv_max_v = code_early
let en_hv_awake_v = en_awake
let strobe_hv_awake_v = strobe_awake

* clamps before en, and from en until run
let dv2 = abs(v(v2) - v(xq.mid))
let dv1 = abs(v(v1) - v(xq.tap))
meas tran c2 max dv2 from=0 to=520u
meas tran c1 max dv1 from=0 to=520u
meas tran k2e max dv2 from=520u to=$&trun
meas tran k1e max dv1 from=520u to=$&trun
let clamp_v2_mv = c2*1e3
let clamp_v1_mv = c1*1e3
let clamp_en_v2_mv = k2e*1e3
let clamp_en_v1_mv = k1e*1e3
meas tran vdd_run find v(vdd) at=$&trun

* oscillator start and swing
let dv = v(v2) - v(xq.mid)
let dva = abs(dv)
meas tran tosc when dva=0.05 rise=1 from=$&trun
let tlast = tend - 10e-6
meas tran vhigh max dv from=$&tlast to=$&tend
meas tran vlow min dv from=$&tlast to=$&tend
let amp_end_mv = (vhigh - vlow)/2*1e3
meas tran tdone when v(done)=0.6 rise=1 from=$&trst
let done_after_rst_us = (tdone - trst)*1e6
meas tran b0 find v(code0) at=$&tlast
meas tran b1 find v(code1) at=$&tlast
meas tran b2 find v(code2) at=$&tlast
meas tran b3 find v(code3) at=$&tlast
meas tran b4 find v(code4) at=$&tlast
let code_end = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6) + 16 * (b4 gt 0.6)
let bgood_after_en_us = (tbg - ten)*1e6
let run_after_en_us = (trun - ten)*1e6
let osc_after_en_us = (tosc - ten)*1e6
let osc_after_run_us = (tosc - trun)*1e6

echo "bgood_vdd_v = $&bgood_vdd_v"
echo "bgood_after_en_us = $&bgood_after_en_us"
echo "run_after_en_us = $&run_after_en_us"
echo "en_hv_early_v = $&en_hv_early_v"
echo "strobe_hv_early_v = $&strobe_hv_early_v"
echo "code_hv_max_v = $&code_hv_max_v"
echo "en_hv_awake_v = $&en_hv_awake_v"
echo "strobe_hv_awake_v = $&strobe_hv_awake_v"
echo "clamp_v2_mv = $&clamp_v2_mv"
echo "clamp_v1_mv = $&clamp_v1_mv"
echo "clamp_en_v2_mv = $&clamp_en_v2_mv"
echo "clamp_en_v1_mv = $&clamp_en_v1_mv"
echo "run_vdd_v = $&vdd_run"
echo "osc_after_en_us = $&osc_after_en_us"
echo "done_after_rst_us = $&done_after_rst_us"
echo "code_end = $&code_end"
echo "osc_after_run_us = $&osc_after_run_us"
echo "amp_end_mv = $&amp_end_mv"
.endc
.end
