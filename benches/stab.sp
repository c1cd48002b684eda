* follower loop gain of cc_a, cc_b and cc_c in place

vdd vdd 0 {vdd}

* mid divider and bypass
* kept stiff, because the operating point latches with mid near vdd behind a
* 2.6 kOhm divider once the conveyors' error currents return through it
xrt vdd mid 0 rppd w=20u l=40u b=0
xrb mid 0 0 rppd w=20u l=40u b=0
xcm mid 0 cap_cmim w=30u l=30u

* bias sinks, 20 uA each
ibref vdd nb 20u
rbref nb 0 1meg
xmnb nb nb 0 0 sg13_hv_nmos w=2u l=1u ng=2
xmba iba nb 0 0 sg13_hv_nmos w=2u l=1u ng=2
xmbb ibb nb 0 0 sg13_hv_nmos w=2u l=1u ng=2
xmbc ibc nb 0 0 sg13_hv_nmos w=2u l=1u ng=2

* conveyors, each loop opened by a series source from x to xs
xcca vdd 0 v2 xa xa_s v2 mid iba iccii_soft
xccb vdd 0 xa xb xb_s v1 mid ibb iccii
xccc vdd 0 v1 xc xc_s v2 mid ibc iccii
vinja xa_s xa dc 0 ac 0
vinjb xb_s xb dc 0 ac 0
vinjc xc_s xc dc 0 ac 0

* oscillator passives
* r4 as the ladder itself at code 0, so its switch capacitance loads xa
xr4 vdd 0 xa mid 0 0 0 0 0 r4dac
xr1 xb mid 0 rppd w=2u l=15.1u b=0
xcl xls mid cap_cmim w=54.5u l=54.5u
xrls xb xls 0 rppd w=2u l=7.5u b=0
xca xa mid cap_cmim w=38u l=38u
xr2 v2 mid 0 rppd w=2u l=15.1u b=0
xr3 xc mid 0 rppd w=2u l=15.1u b=0
xcl3 xls3 mid cap_cmim w=35u l=35u
xrls3 xc xls3 0 rppd w=2u l=7.5u b=0
xc1a v1 mid cap_cmim w=66.7u l=66.7u
xc1b v1 mid cap_cmim w=66.7u l=66.7u
xc1c v1 mid cap_cmim w=66.7u l=66.7u
xc2a v2 mid cap_cmim w=66.7u l=66.7u
xc2b v2 mid cap_cmim w=66.7u l=66.7u
xc2c v2 mid cap_cmim w=66.7u l=66.7u
cload1 v1 0 0.1p
cload2 v2 0 0.1p

* v1 and v2 integrate, so the bench holds their operating point on mid with
* inductors that are open above 1 MHz and leave the loop crossover untouched
lhold1 v1 mid 1
lhold2 v2 mid 1
.nodeset v(mid)=1.65 v(v1)=1.65 v(v2)=1.65 v(xa)=1.65 v(xb)=1.65 v(xc)=1.65
+ v(xcca.q)=1.65 v(xccb.q)=1.65 v(xccc.q)=1.65

.control
set num_threads=1
op
print v(xa) v(xb) v(xc) v(v1) v(v2) v(mid)
save xa xa_s xb xb_s xc xc_s

alter vinja acmag=1
ac dec 40 1e5 2e9
let ta = -v(xa)/v(xa_s)
let ma = mag(ta)
meas ac fu_a when ma=1 fall=1
let pha = 180 + cph(ta)*180/pi
meas ac pha_u find pha when ma=1 fall=1
* continuous phase may start a turn away; fold the margin into -180 to 180
let pm_a_deg = pha_u - 360*floor((pha_u + 180)/360)
echo "pm_a_deg = $&pm_a_deg"
alter vinja acmag=0

alter vinjb acmag=1
ac dec 40 1e5 2e9
let tb = -v(xb)/v(xb_s)
let mb = mag(tb)
meas ac fu_b when mb=1 fall=1
let phb = 180 + cph(tb)*180/pi
meas ac phb_u find phb when mb=1 fall=1
* continuous phase may start a turn away; fold the margin into -180 to 180
let pm_b_deg = phb_u - 360*floor((phb_u + 180)/360)
echo "pm_b_deg = $&pm_b_deg"
alter vinjb acmag=0

alter vinjc acmag=1
ac dec 40 1e5 2e9
let tc = -v(xc)/v(xc_s)
let mc = mag(tc)
meas ac fu_c when mc=1 fall=1
let phc = 180 + cph(tc)*180/pi
meas ac phc_u find phc when mc=1 fall=1
* continuous phase may start a turn away; fold the margin into -180 to 180
let pm_c_deg = phc_u - 360*floor((phc_u + 180)/360)
echo "pm_c_deg = $&pm_c_deg"

.endc
.end
