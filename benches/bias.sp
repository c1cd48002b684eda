bias start-up from the zero-current state
vsup sup 0 pwl(0 0 2u {vdd})
rsup sup vdd 2
vmeter vdd vddb 0
ven ens 0 pwl(0 0 5u 0 5.005u {vdd})
ren ens en 1k

xbias vddb 0 en ia ib ic bgood run runb bias

* conveyor ib diodes
vma la ia 0
xla la la vdd vdd sg13_hv_pmos w=4u l=1u ng=2
xlb ib ib vdd vdd sg13_hv_pmos w=4u l=1u ng=2
xlc ic ic vdd vdd sg13_hv_pmos w=4u l=1u ng=2

* slow ramp with en already high, for the supply threshold of bias-good
vsup2 sup2 0 pwl(0 0 20u {vdd})
rsup2 sup2 vdd2 2
ren2 vdd2 en2 1k
xbias2 vdd2 0 en2 ia2 ib2 ic2 bgood2 run2 runb2 bias
xla2 ia2 ia2 vdd2 vdd2 sg13_hv_pmos w=4u l=1u ng=2
xlb2 ib2 ib2 vdd2 vdd2 sg13_hv_pmos w=4u l=1u ng=2
xlc2 ic2 ic2 vdd2 vdd2 sg13_hv_pmos w=4u l=1u ng=2

.control
set num_threads=1
save vdd en bgood run runb vma#branch vmeter#branch vdd2 bgood2
tran 5n 20u 0 10n
let ia = i(vma)
meas tran ib_final avg ia from=19u to=20u
meas tran idd_off avg i(vmeter) from=4.5u to=5u
meas tran idd_on avg i(vmeter) from=19u to=20u
let dev = abs(ia/ib_final - 1)
meas tran t_set when dev=0.1 cross=last
meas tran t_good when bgood=1.5 rise=last
let start_us = (t_set - 5u)*1e6
let bgood_us = (t_good - 5u)*1e6
let ib_ua = ib_final*1e6
let ibias_ua = idd_on*1e6
let ioff_ua = idd_off*1e6
let half2 = bgood2 - 0.5*vdd2
meas tran t_good2 when half2=0 rise=1
meas tran bgood_vdd_v find vdd2 at=t_good2
meas tran bgood_at_2v find bgood2 when vdd2=2.0
echo "start_us = $&start_us"
echo "bgood_us = $&bgood_us"
echo "ib_ua = $&ib_ua"
echo "ibias_ua = $&ibias_ua"
echo "ioff_ua = $&ioff_ua"
echo "bgood_vdd_v = $&bgood_vdd_v"
echo "bgood_at_2v = $&bgood_at_2v"
.endc
.end
