r4dac code sweep
vdd vdd 0 {vdd}
vb b 0 {vdd/2}

* sweep index: codes 0 to 31 at a = mid + 10 mV, then at mid + 0.46 V and mid - 0.46 V
vsweep c 0 0
bset aset 0 v = v(b) + ((floor((v(c)+0.5)/32) < 0.5) ? 0.01 : ((floor((v(c)+0.5)/32) < 1.5) ? 0.46 : -0.46))
vmeter aset a 0

* code bits through the driver resistance
bbit0 s0 0 v = v(vdd)*(floor((v(c)+0.5)/1) - 2*floor((v(c)+0.5)/2))
bbit1 s1 0 v = v(vdd)*(floor((v(c)+0.5)/2) - 2*floor((v(c)+0.5)/4))
bbit2 s2 0 v = v(vdd)*(floor((v(c)+0.5)/4) - 2*floor((v(c)+0.5)/8))
bbit3 s3 0 v = v(vdd)*(floor((v(c)+0.5)/8) - 2*floor((v(c)+0.5)/16))
bbit4 s4 0 v = v(vdd)*(floor((v(c)+0.5)/16) - 2*floor((v(c)+0.5)/32))
rd0 s0 d0 1k
rd1 s1 d1 1k
rd2 s2 d2 1k
rd3 s3 d3 1k
rd4 s4 d4 1k

xdac vdd 0 a b d0 d1 d2 d3 d4 r4dac

* r2 of the oscillator, 10 mV across it, for the centre
vr2 r2p b 0.01
xr2 r2p b 0 rppd w=2u l=15.16u b=0

.control
set num_threads=1
save a b vmeter#branch vr2#branch
dc vsweep 0 95 1
let r = (v(a) - v(b))/i(vmeter)
let small = r[0,31]
let high = r[32,63]
let low = r[64,95]
let r0 = small[0]
let r31 = small[31]
let lsb = (r31 - r0)/31
let s_small = small[1,31] - small[0,30]
let s_high = high[1,31] - high[0,30]
let s_low = low[1,31] - low[0,30]
let step_min = min(vecmin(s_small), min(vecmin(s_high), vecmin(s_low)))
let step_max = max(vecmax(s_small), max(vecmax(s_high), vecmax(s_low)))
let monotonic = 0
if step_min gt 0
  let monotonic = 1
end
let d_small = vecmax(abs(s_small/lsb - 1))
let d_high = vecmax(abs(s_high/lsb - 1))
let d_low = vecmax(abs(s_low/lsb - 1))
let dnl_max = max(d_small, max(d_high, d_low))
print s_high s_low
let r15 = small[15]
let r16 = small[16]
let r2 = -0.01/vr2#branch[0]
let centre = (r15 + r16)/2
let centre_lsb = (centre - r2)/lsb
let r0_hi = high[0]
let r0_lo = low[0]
let r31_hi = high[31]
let r31_lo = low[31]
echo "r0_ohm = $&r0"
echo "r31_ohm = $&r31"
echo "r15_ohm = $&r15"
echo "r16_ohm = $&r16"
echo "r2_ohm = $&r2"
echo "centre_ohm = $&centre"
echo "centre_lsb = $&centre_lsb"
echo "r0_swing_hi_ohm = $&r0_hi"
echo "r0_swing_lo_ohm = $&r0_lo"
echo "r31_swing_hi_ohm = $&r31_hi"
echo "r31_swing_lo_ohm = $&r31_lo"
echo "step_min_ohm = $&step_min"
echo "step_max_ohm = $&step_max"
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max"
.endc
.end
