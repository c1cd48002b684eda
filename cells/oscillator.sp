* oscillator core: three conveyors, resistors and capacitors all returning to mid
.include cells/oscillator_network.sp

.subckt oscillator vdd vss mid tap v1 v2 xa ib_a ib_b ib_c run runb d0 d1 d2 d3 d4

* conveyors
xcca vdd vss v2 xa xa v2 mid ib_a iccii_soft
xccb vdd vss xa xb xb v1 mid ib_b iccii
xccc vdd vss v1 xc xc v2 mid ib_c iccii

* the stab bench opens each follower loop around this same network
xnet vdd vss mid tap v1 v2 xa xb xc run runb d0 d1 d2 d3 d4 oscillator_network

.ends oscillator
