d_cosim probe
vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
ven en 0 {vddd}
vbg bgood 0 {vddd}
vcmp cmp 0 {vddd}
ain [clk rst_n en bgood cmp] [dclk drst den dbg dcmp] inbridge
.model inbridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-10 fall_delay=1e-10
alogic [dclk drst den dbg dcmp] [dc4 dc3 dc2 dc1 dc0 ddone] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/quadosc_cal.vvp"]
aout [dc0 dc1 dc2 dc3 dc4 ddone] [c0 c1 c2 c3 c4 done] outbridge
.model outbridge dac_bridge out_low=0 out_high={vddd} t_rise=2e-10 t_fall=2e-10
.control
tran 10n 200u
meas tran tdone when v(done)=0.6 rise=1
meas tran t16 when v(c4)=0.6 rise=1
meas tran t16f when v(c4)=0.6 fall=1
meas tran tc3 when v(c3)=0.6 rise=1
.endc
.end
