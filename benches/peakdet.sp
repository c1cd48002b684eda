peakdet and strongarm threshold against a rising sine amplitude, with v2 off mid

.param f0=3.98e6 rsrc=1k cnode=20p
.param a0=0.17 rate=1e3 tstart=8u tstop=68u
.param wrc={2*3.141592654*f0*rsrc*cnode}
.param gainfix={sqrt(1+wrc*wrc)}
.param gainfix2={sqrt(1+4*wrc*wrc)}
.param phasefix2={atan(2*wrc)-2*atan(wrc)}

* supply and mid
vdd vdd 0 {vdd}
vmid mids 0 {vdd/2}
rmid mids mid 100

* v2 as the oscillator node, amplitude held then ramped, its dc moved off mid by voff
* and a second harmonic of 0.125 and sign vh2 added; each tone is scaled and shifted
* by the rc loss so that a0 and rate hold at v2 itself, with crests of 1 -+ 0.125
voff off 0 0
vh2 h2 0 0
bv2 v2s 0 v = v(mids) + v(off) + (a0 + rate*max(time-tstart, 0))*(gainfix*sin(2*pi*f0*time)
+ + v(h2)*0.125*gainfix2*cos(4*pi*f0*time + phasefix2))
rv2 v2s v2 {rsrc}
cv2 v2 mids {cnode}

* bias, reference, clock, dump held low
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vrefs 0 0.2
rvref vrefs vref 1k
vclk clks 0 pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk clks clk 100
vdump dumps 0 0
rdump dumps dump 1k

xpeak vdd 0 v2 ibias dump pk rep peakdet
xcomp vdd 0 pk rep vref clk out strongarm
cout out 0 10f
bhalf half 0 v = v(vdd)/2

.control
save v(out) v(pk) v(rep) v(clk) v(half) i(vdd)

* v2 on mid first, then 100 mV above and below it; results pass between the
* runs as variables, since each run opens a plot of its own
tran 1n 68u 0 2n
meas tran tup when v(out)=v(half) rise=1 from=8u
meas tran tclk when v(clk)=v(half) rise=last to=$&tup
let thr = 1e3*(0.17 + 1e3*(tclk - 8e-6))
let tbefore = tup - 1u
meas tran pk_v avg v(pk) from=$&tbefore to=$&tup
meas tran rep_v avg v(rep) from=$&tbefore to=$&tup
meas tran iavg avg i(vdd) from=8u to=68u
let decide = 1e9*(tup - tclk)
let idd = -1e6*iavg
echo "thr_mv = $&thr"
echo "pk_v = $&pk_v"
echo "rep_v = $&rep_v"
echo "decide_ns = $&decide"
echo "idd_ua = $&idd"
set thr_mid = "$&thr"

* then v2 100 mV above and below mid, and v2 on mid with a second harmonic of each
* sign, whose two waveforms are mirror images about the mean of v2
set offsets = ( 0.1 -0.1 0 0 )
set harmonics = ( 0 0 1 -1 )
set stops = ( 68u 68u 80u 80u )
set k = 1
foreach name high low h2_pos h2_neg
  alter voff dc = $offsets[$k]
  alter vh2 dc = $harmonics[$k]
  tran 1n $stops[$k] 0 2n
  meas tran tup when v(out)=v(half) rise=1 from=8u
  meas tran tclk when v(clk)=v(half) rise=last to=$&tup
  let thr = 1e3*(0.17 + 1e3*(tclk - 8e-6))
  set thr_{$name} = "$&thr"
  let next = $k + 1
  set k = $&next
end

let err = $thr_mid - 200
let err_high = $thr_high - 200
let err_low = $thr_low - 200
let d_high = abs($thr_high - $thr_mid)
let d_low = abs($thr_low - $thr_mid)
let shift = (d_high gt d_low)*d_high + (d_high le d_low)*d_low
echo "thr_err_mv = $&err"
echo "thr_err_v2_high_mv = $&err_high"
echo "thr_err_v2_low_mv = $&err_low"
echo "offset_shift_mv = $&shift"
let err_h2_pos = $thr_h2_pos - 200
let err_h2_neg = $thr_h2_neg - 200
let mirror = abs($thr_h2_pos - $thr_h2_neg)
echo "thr_err_h2_pos_mv = $&err_h2_pos"
echo "thr_err_h2_neg_mv = $&err_h2_neg"
echo "mirror_shift_mv = $&mirror"
.endc
.end
