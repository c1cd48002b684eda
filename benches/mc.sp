mc: code 0 start, then growth rates below 20 mV at two trial codes
.include cells/oscillator.sp
.include cells/quadosc.sp

* 1 pS from every node to ground, as in the cal deck: at ss and -40 C the operating point
* at vdd = 0 leaves nodes below pivtol, and Sparse keeps a matrix order with far more fill-in
.option rshunt=1e12

.param tramp=5u ten=10u
.param tdecay1=16u ttrial1=21u tdecay2=24u ttrial2=26u tstop=29u
* the higher trial code goes first: it grows slowly if at all, so the short
* second decay at code 31 still takes v2 well below 20 mV
.param trial1=24 trial2=8
.csparam ten={ten} tdecay1={tdecay1} ttrial1={ttrial1} tdecay2={tdecay2} ttrial2={ttrial2} tstop={tstop}
.csparam trial1={trial1} trial2={trial2}

* supplies
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupd vsupd 0 pwl(0 0 {tramp} {vddd})
rsupd vsupd vddd 1

* enable and clock
ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
ren en_src en 1k
vclk clk_src 0 0
rclk clk_src clk 100

* bits of the two trial codes
.param a0={trial1 - 2*floor(trial1/2)} a1={floor(trial1/2) - 2*floor(trial1/4)}
+ a2={floor(trial1/4) - 2*floor(trial1/8)} a3={floor(trial1/8) - 2*floor(trial1/16)}
+ a4={floor(trial1/16) - 2*floor(trial1/32)}
.param b0={trial2 - 2*floor(trial2/2)} b1={floor(trial2/2) - 2*floor(trial2/4)}
+ b2={floor(trial2/4) - 2*floor(trial2/8)} b3={floor(trial2/8) - 2*floor(trial2/16)}
+ b4={floor(trial2/16) - 2*floor(trial2/32)}

* code 0, then 31, trial 1, 31, trial 2
.param edge=2n
vc0 c0_src 0 pwl(0 0 {tdecay1} 0 {tdecay1+edge} {vddd} {ttrial1} {vddd} {ttrial1+edge} {a0*vddd}
+ {tdecay2} {a0*vddd} {tdecay2+edge} {vddd} {ttrial2} {vddd} {ttrial2+edge} {b0*vddd})
vc1 c1_src 0 pwl(0 0 {tdecay1} 0 {tdecay1+edge} {vddd} {ttrial1} {vddd} {ttrial1+edge} {a1*vddd}
+ {tdecay2} {a1*vddd} {tdecay2+edge} {vddd} {ttrial2} {vddd} {ttrial2+edge} {b1*vddd})
vc2 c2_src 0 pwl(0 0 {tdecay1} 0 {tdecay1+edge} {vddd} {ttrial1} {vddd} {ttrial1+edge} {a2*vddd}
+ {tdecay2} {a2*vddd} {tdecay2+edge} {vddd} {ttrial2} {vddd} {ttrial2+edge} {b2*vddd})
vc3 c3_src 0 pwl(0 0 {tdecay1} 0 {tdecay1+edge} {vddd} {ttrial1} {vddd} {ttrial1+edge} {a3*vddd}
+ {tdecay2} {a3*vddd} {tdecay2+edge} {vddd} {ttrial2} {vddd} {ttrial2+edge} {b3*vddd})
vc4 c4_src 0 pwl(0 0 {tdecay1} 0 {tdecay1+edge} {vddd} {ttrial1} {vddd} {ttrial1+edge} {a4*vddd}
+ {tdecay2} {a4*vddd} {tdecay2+edge} {vddd} {ttrial2} {vddd} {ttrial2+edge} {b4*vddd})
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

.control
save v(v2) v(xq.mid)
tran 2n $&tstop 0 2n
let dv = v(v2) - v(xq.mid)
wrdata mc_wave.txt dv
echo "t_enable = $&ten"
echo "t_decay1 = $&tdecay1"
echo "t_trial1 = $&ttrial1"
echo "t_decay2 = $&tdecay2"
echo "t_trial2 = $&ttrial2"
echo "t_stop = $&tstop"
echo "trial1 = $&trial1"
echo "trial2 = $&trial2"
.endc
.end
