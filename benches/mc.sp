mc: start from the supply ramp, threshold code from the loop admittance at v2, decay from code 0
.include cells/oscillator.sp
.include cells/quadosc.sp
.include benches/nodesets.inc

* 1 pS from every node to ground, as in the cal deck: at ss and -40 C the operating point
* at vdd = 0 leaves nodes below pivtol, and Sparse keeps a matrix order with far more fill-in
.option rshunt=1e12

* the detector's replica filter settles from the supply ramp for about 20 us at slow, so
* the code-0 window opens 23 us after en
.param tramp=2u ten=3u trest=8u tsettle=26u tstep=30u tstop=45u edge=2n
.param fstart=2meg fstop=8meg points=241
.csparam tramp={tramp} trest={trest} ten={ten} tsettle={tsettle} tstep={tstep} tstop={tstop} edge={edge} level={vddd}
.csparam fstart={fstart} fstop={fstop} points={points} half={vdd/2}

* supplies, enable and code bits carry dc values for the operating point and
* ramps for the transient, which starts from zero
vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupd vsupd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
rsupd vsupd vddd 1

ven en_src 0 dc {vddd} pwl(0 0 {ten} 0 {ten+5n} {vddd})
ren en_src en 1k
vclk clk_src 0 0
rclk clk_src clk 100

* the step to the decay code is written into these by the control block
vc0 c0_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} 0)
vc1 c1_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} 0)
vc2 c2_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} 0)
vc3 c3_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} 0)
vc4 c4_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} 0)
rc0 c0_src code0 500
rc1 c1_src code1 500
rc2 c2_src code2 500
rc3 c3_src code3 500
rc4 c4_src code4 500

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

* test current into v2, ac only: I/V(v2) is the admittance that the loop presents at v2
iinj 0 v2 dc 0 ac 1

* v1 and v2 are held on mid through 1 kH for the operating points, and the control
* block sets the hold voltages so that no current flows in them; above 2 MHz each
* adds less than 0.1 nS of susceptance. Both transients run with the holds open.
vhold1 hold1 xq.mid dc 0 pwl(0 0 1 0)
lhold1 v1 hold1 1k
vhold2 hold2 xq.mid dc 0 pwl(0 0 1 0)
lhold2 v2 hold2 1k

.control
.include benches/nodesets_nets.inc

* the seed rests at code 31 after the supply ramp; its state there starts every
* operating point below, one .nodeset a net (benches/nodesets.inc)
alter lhold1 = 1e12
alter lhold2 = 1e12
alter @vc0[pwl] = [ 0 0 $&tramp $&level ]
alter @vc1[pwl] = [ 0 0 $&tramp $&level ]
alter @vc2[pwl] = [ 0 0 $&tramp $&level ]
alter @vc3[pwl] = [ 0 0 $&tramp $&level ]
alter @vc4[pwl] = [ 0 0 $&tramp $&level ]
let tkeep = $&trest - 0.5u
tran 2n $&trest $&tkeep 2n
let rest = 1e3 * (vecmax(v(v2)) - vecmin(v(v2)))
echo "rest_swing_mv = $&rest"
let last = length(v(v2)) - 1
set k = 1
foreach net $nets
  let value = v($net)[$&last]
  alterparam ns$k = $&value
  let next = $k + 1
  set k = $&next
end
let h1v = v(v1)[$&last] - v(xq.mid)[$&last]
let h2v = v(v2)[$&last] - v(xq.mid)[$&last]
set h1 = $&h1v
set h2 = $&h2v
reset

* an operating point that misses still falls back on a transient, bounded to 1 us
optran 1 1 1 50n 1u 0
save v(v1) v(v2) v(xq.mid) v(xq.xa) v(xq.pk) v(xq.rep) i(vsup) i(lhold1) i(lhold2)

* hold currents against the hold voltages at code 0, from the resting state, and the
* voltages with none
set dh = 0.01
alter vhold1 dc = $h1
alter vhold2 dc = $h2
op
let hc1 = i(lhold1)
let hc2 = i(lhold2)
set i01 = $&hc1
set i02 = $&hc2
let hv1 = $h1 + $dh
alter vhold1 dc = $&hv1
op
let hc1 = i(lhold1)
let hc2 = i(lhold2)
set i11 = $&hc1
set i12 = $&hc2
let hv2 = $h2 + $dh
alter vhold1 dc = $h1
alter vhold2 dc = $&hv2
op
let hc1 = i(lhold1)
let hc2 = i(lhold2)
set i21 = $&hc1
set i22 = $&hc2
let j11 = ($i11 - $i01) / $dh
let j21 = ($i12 - $i02) / $dh
let j12 = ($i21 - $i01) / $dh
let j22 = ($i22 - $i02) / $dh
let det = j11 * j22 - j12 * j21
set j11 = $&j11
set j12 = $&j12
set j21 = $&j21
set j22 = $&j22
set det = $&det
let hv1 = $h1 - ($j22 * $i01 - $j12 * $i02) / $det
let hv2 = $h2 - ($j11 * $i02 - $j21 * $i01) / $det
set h1 = $&hv1
set h2 = $&hv2

* loop admittance at each code, with no current in the holds
set first = 1
set found = 0
set th = 31
foreach code 0 4 8 12 16 20 24 28 31
  let c = $code
  let l0 = $&level * (c - 2 * floor(c / 2))
  let l1 = $&level * (floor(c / 2) - 2 * floor(c / 4))
  let l2 = $&level * (floor(c / 4) - 2 * floor(c / 8))
  let l3 = $&level * (floor(c / 8) - 2 * floor(c / 16))
  let l4 = $&level * (floor(c / 16) - 2 * floor(c / 32))
  alter vc0 dc = $&l0
  alter vc1 dc = $&l1
  alter vc2 dc = $&l2
  alter vc3 dc = $&l3
  alter vc4 dc = $&l4

  foreach pass 1 2
    alter vhold1 dc = $h1
    alter vhold2 dc = $h2
    op

    * an operating point far from mid is not corrected towards, so the holds of
    * the next codes keep the last good voltages
    let midoff = v(xq.mid) - $&half
    if abs(midoff) gt 0.5
      let e1 = 1
      let e2 = 1
      break
    end
    let hc1 = i(lhold1)
    let hc2 = i(lhold2)
    let e1 = ($j22 * hc1 - $j12 * hc2) / $det
    let e2 = ($j11 * hc2 - $j21 * hc1) / $det
    let hv1 = $h1 - e1
    let hv2 = $h2 - e2
    if abs(e1) lt 2e-4 and abs(e2) lt 2e-4
      break
    end
    set h1 = $&hv1
    set h2 = $&hv2
  end
  let dv1 = v(v1) - v(xq.mid)
  let dv2 = v(v2) - v(xq.mid)
  let dxa = v(xq.xa) - v(xq.mid)
  let vmid = v(xq.mid)
  let idd = -i(vsup)
  echo $code $&vmid $&dv1 $&dv2 $&dxa $&idd $&e1 $&e2 >> mc_op.txt

  ac lin $&points $&fstart $&fstop
  let y = 1 / v(v2)
  let yre = real(y)
  let yim = imag(y)
  wrdata mc_ac_{$code}.txt yre yim

  * parallel resonance: the rising zero of the susceptance nearest 3.98 MHz, if any
  let fr = real(frequency)
  let k = 0
  let fres = -1
  let gres = 0
  while k lt length(fr) - 1
    if yim[k] lt 0 and yim[k + 1] ge 0
      let x = -yim[k] / (yim[k + 1] - yim[k])
      let fx = fr[k] + x * (fr[k + 1] - fr[k])
      if fres lt 0 or abs(fx - 3.98e6) lt abs(fres - 3.98e6)
        let fres = fx
        let gres = yre[k] + x * (yre[k + 1] - yre[k])
      end
    end
    let k = k + 1
  end
  echo "code $code: resonance $&fres Hz, conductance $&gres S"

  * first code whose conductance turns positive: interpolate the threshold.
  * A code with no resonance in the sweep grows too fast to have one and is passed over
  if fres gt 0
    if $found eq 0
      if gres ge 0
        if $first eq 1
          let thv = c
        else
          let thv = $cprev + (c - $cprev) * $gprev / ($gprev - gres)
        end
        set th = $&thv
        set found = 1
      end
    end
    set first = 0
    set gprev = $&gres
    set cprev = $code
  end
end

* the second run starts from the supply ramp again, so every nodeset goes back to 0 V
set k = 1
foreach net $nets
  alterparam ns$k = 0
  let next = $k + 1
  set k = $&next
end
reset
save v(v1) v(v2) v(xq.mid) v(xq.xa) v(xq.pk) v(xq.rep) i(vsup)

* step to the decay code, three above the threshold, after the code-0 settle
let dcode = ceil($th + 3)
if dcode gt 31
  let dcode = 31
end
if dcode lt 0
  let dcode = 0
end
let c = dcode
let l0 = $&level * (c - 2 * floor(c / 2))
let l1 = $&level * (floor(c / 2) - 2 * floor(c / 4))
let l2 = $&level * (floor(c / 4) - 2 * floor(c / 8))
let l3 = $&level * (floor(c / 8) - 2 * floor(c / 16))
let l4 = $&level * (floor(c / 16) - 2 * floor(c / 32))
let tedge = $&tstep + $&edge
alter @vc0[pwl] = [ 0 0 $&tstep 0 $&tedge $&l0 ]
alter @vc1[pwl] = [ 0 0 $&tstep 0 $&tedge $&l1 ]
alter @vc2[pwl] = [ 0 0 $&tstep 0 $&tedge $&l2 ]
alter @vc3[pwl] = [ 0 0 $&tstep 0 $&tedge $&l3 ]
alter @vc4[pwl] = [ 0 0 $&tstep 0 $&tedge $&l4 ]
echo "th_deck = $th"
echo "decay_code = $&dcode"

* holds open for the transient
alter lhold1 = 1e12
alter lhold2 = 1e12

tran 2n $&tstop 0 2n
let dv1 = v(v1) - v(xq.mid)
let dv2 = v(v2) - v(xq.mid)
let dxa = v(xq.xa) - v(xq.mid)
let held = v(xq.pk) - v(xq.rep)
let idd = -i(vsup)
wrdata mc_wave.txt dv1 dv2 dxa v(xq.mid) held idd
echo "t_enable = $&ten"
echo "t_settle = $&tsettle"
echo "t_step = $&tstep"
echo "t_stop = $&tstop"
.endc
.end
