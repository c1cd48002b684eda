.subckt bias vdd vss en ib_a ib_b ib_c bgood run runb
*.pins en:in ib_a:out ib_b:out ib_c:out bgood:out run:out runb:out
XM1 vn vn vss vss sg13_hv_nmos w=2u l=2u ng=1 ; unit nmos of the constant-gm pair
XM2 vp vn rs vss sg13_hv_nmos w=8u l=2u ng=4 ; four units, gm of the unit is 1/rs
XRS rs vss vss rppd w=1u l=48.5u b=0 ; 12.7 kohm sets 20 uA, conveyor gm then tracks rppd
XP3 vn vp vdd vdd sg13_hv_pmos w=4u l=2u ng=2 ; pmos mirror, feeds the diode
XP4 vp vp vdd vdd sg13_hv_pmos w=4u l=2u ng=2 ; pmos mirror, diode

XMA ib_a vn vss vss sg13_hv_nmos w=2u l=2u ng=1 ; 20 uA to cc_a
XMB ib_b vn vss vss sg13_hv_nmos w=2u l=2u ng=1 ; 20 uA to cc_b
XMC ib_c vn vss vss sg13_hv_nmos w=2u l=2u ng=1 ; 20 uA to cc_c

XMS vp st vss vss sg13_hv_nmos w=1u l=1u ng=1 ; start-up injection into the pmos diode
XMD st vn vss vss sg13_hv_nmos w=2u l=1u ng=1 ; ends the injection once vn rises
XPU st enb vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 ; weak pull-up, about 1 uA while running
XMR st enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; no injection while disabled

XIN enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; enable inverter
XIP enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; enable inverter
XPE vp en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; disabled, pmos gates to vdd
XNE vn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; disabled, nmos gates to vss

XPC cmp vp vdd vdd sg13_hv_pmos w=4u l=2u ng=2 ; copy of the core current
XMK cmp vn rk vss sg13_hv_nmos w=8u l=2u ng=4 ; replica of the four units
XRK rk vss vss rppd w=1u l=51.9u b=0 ; 7 % above rs, so cmp rises once the current passes 87 %
XMQ cmp st vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds cmp low while the start-up is active
XMZ cmp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds cmp low while disabled

XPD vd1 vd1 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ; supply detector, pmos drop
XRH vd1 vd2 vss rppd w=0.5u l=48u b=0 ; supply detector, 25 kohm puts the threshold near 2.5 V
XMT vd2 vn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; supply detector, 10 uA sink
XMX low vd2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ; supply detector, pulls low once vd2 is up
XPY low vp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ; supply detector, 5 uA load

XCI cmpb cmp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; comparator inverter
XCJ cmpb cmp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; comparator inverter

XGN1 gd cmpb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bias-good nor
XGN2 gd low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bias-good nor
XGN3 gd st vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bias-good nor
XGP1 g1 cmpb vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2 ; bias-good nor
XGP2 g2 low g1 vdd sg13_hv_pmos w=6u l=0.45u ng=2 ; bias-good nor
XGP3 gd st g2 vdd sg13_hv_pmos w=6u l=0.45u ng=2 ; bias-good nor

XDI gdb gd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; delay inverter
XDJ gdb gd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; delay inverter
XDN dly gdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; fast fall
XDP dly gdb vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ; slow rise, masks the current overshoot after the start-up kick
XCD dly vss cap_cmim w=27u l=27u ; 1 pF delay cap holds the clamps about 1 us, until the conveyors have settled from their own turn-on
XBI bgb dly vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bias-good buffer
XBJ bgb dly vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bias-good buffer
XBN bgood bgb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; bias-good buffer
XBP bgood bgb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; bias-good buffer

XAN1 runb en ga vss sg13_hv_nmos w=2u l=0.45u ng=1 ; run nand
XAN2 ga bgood vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; run nand
XAP1 runb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; run nand
XAP2 runb bgood vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; run nand
XON run runb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; run driver
XOP run runb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; run driver
.ends
