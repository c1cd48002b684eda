* analog top: oscillator, bias, mid, detector, comparator and level shifters

.subckt quadosc vdd vss vddd en strobe dump ibias vref v1 v2 code0 code1 code2 code3 code4 cmp bgood

* into the analog supply
xlen vdd vss vddd en en_hv lvlup
xlstb vdd vss vddd strobe strobe_hv lvlup
xldmp vdd vss vddd dump dump_hv lvlup
xlc0 vdd vss vddd code0 d0 lvlup
xlc1 vdd vss vddd code1 d1 lvlup
xlc2 vdd vss vddd code2 d2 lvlup
xlc3 vdd vss vddd code3 d3 lvlup
xlc4 vdd vss vddd code4 d4 lvlup

xmid vdd vss mid tap midgen
xbias vdd vss en_hv ib_a ib_b ib_c bgood_hv run runb bias
xosc vdd vss mid tap v1 v2 xa ib_a ib_b ib_c run runb d0 d1 d2 d3 d4 oscillator

* amplitude detection
xpk vdd vss v2 ibias dump_hv pk rep peakdet
xcmp vdd vss pk rep vref strobe_hv cmp_hv strongarm

* back to the logic supply
xlcmp vdd vss vddd cmp_hv cmp lvldn
xlbg vdd vss vddd bgood_hv bgood lvldn

.ends quadosc
