peakdet and strongarm threshold against a rising sine amplitude

.param f0=3.98e6 rsrc=1k cnode=20p
.param a0=0.17 rate=1e3 tstart=8u tstop=68u
.param wrc={2*3.141592654*f0*rsrc*cnode}
.param gainfix={sqrt(1+wrc*wrc)}

* supply and mid
vdd vdd 0 {vdd}
vmid mids 0 {vdd/2}
rmid mids mid 100

* v2 as the oscillator node, amplitude held then ramped
* the source is scaled by the rc loss so that a0 and rate hold at v2 itself
bv2 v2s 0 v = v(mids) + gainfix*(a0 + rate*max(time-tstart, 0))*sin(2*pi*f0*time)
rv2 v2s v2 {rsrc}
cv2 v2 mids {cnode}
bxa xas 0 v = 2*v(mids) - v(v2)
rxa xas xa {rsrc}

* bias, reference and clock
vib ib_src 0 1
iib ib_src ibias 10u
rib ib_src ibias 10meg
vvref vrefs 0 0.2
rvref vrefs vref 1k
vclk clks 0 pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk clks clk 100

xpeak vdd 0 v2 xa mid ibias pk rep peakdet
xcomp vdd 0 pk rep vref clk out strongarm
cout out 0 10f
bhalf half 0 v = v(vdd)/2

.control
save v(out) v(pk) v(rep) v(clk) v(half) i(vdd)
tran 1n 68u 0 2n

meas tran out_start avg v(out) from=7.5u to=7.9u
meas tran tup when v(out)=v(half) rise=1 from=8u
meas tran tclk when v(clk)=v(half) rise=last to=$&tup
let tbefore = tup - 1u
meas tran pk_v avg v(pk) from=$&tbefore to=$&tup
meas tran rep_v avg v(rep) from=$&tbefore to=$&tup
meas tran iavg avg i(vdd) from=8u to=68u

let thr = 1e3*(0.17 + 1e3*(tclk - 8e-6))
let err = thr - 200
let decide = 1e9*(tup - tclk)
let idd = -1e6*iavg
echo "thr_mv = $&thr"
echo "thr_err_mv = $&err"
echo "pk_v = $&pk_v"
echo "rep_v = $&rep_v"
echo "decide_ns = $&decide"
echo "idd_ua = $&idd"
.endc
.end
