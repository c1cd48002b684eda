level shifters: delays both ways from the input leaving its rail (10 %), lvlup with vddd absent, static current

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vnod nod 0 0

* logic input through 1 kOhm with 0.2 ns edges
vain as 0 pulse(0 {vddd} 20n 0.2n 0.2n 100n 200n)
rain as a 1k
xup vdd 0 vddd a yu lvlup
cyu yu 0 50f

* analog input through 1 kOhm with 1 ns edges
vdin ds 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
rdin ds d 1k
xdn vdd 0 vddd d yd lvldn
cyd yd 0 20f

* a shifter whose logic supply is absent, input low, output must stay low;
* its latch starts in the state that drives the output high
xoff vdd 0 nod nod yo lvlup
cyo yo 0 50f
.ic v(xoff.n1)=0 v(xoff.n2)={vdd}

.control
set num_threads=1
tran 0.05n 400n
let ha = v(vdd)[0]/2
let hd = v(vddd)[0]/2
let la = v(vdd)[0]/10
let ua = v(vdd)[0]*0.9
let ld = v(vddd)[0]/10
let ud = v(vddd)[0]*0.9
meas tran m_ur trig v(a) val=$&ld rise=1 targ v(yu) val=$&ha rise=1
meas tran m_uf trig v(a) val=$&ud fall=1 targ v(yu) val=$&ha fall=1
meas tran m_dr trig v(d) val=$&la rise=1 targ v(yd) val=$&hd rise=1
meas tran m_df trig v(d) val=$&ua fall=1 targ v(yd) val=$&hd fall=1
meas tran m_off max v(yo) from=10n to=400n
meas tran m_vg max v(xup.vg) from=10n to=400n
meas tran m_ih avg i(vdd) from=80n to=115n
meas tran m_il avg i(vdd) from=180n to=215n
let up_rise_ns = m_ur*1e9
let up_fall_ns = m_uf*1e9
let dn_rise_ns = m_dr*1e9
let dn_fall_ns = m_df*1e9
let idd_hi_ua = -m_ih*1e6
let idd_lo_ua = -m_il*1e6
let off_max_v = m_off
let detect_max_v = m_vg
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "off_max_v = $&off_max_v"
echo "detect_max_v = $&detect_max_v"
echo "idd_hi_ua = $&idd_hi_ua"
echo "idd_lo_ua = $&idd_lo_ua"
.endc
.end
