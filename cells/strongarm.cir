.subckt strongarm vdd vss inp inm vref clk out
*.pins inp:in inm:in vref:in clk:in out:out

* clock buffer
XM1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ; input inverter
XM2 clkb clk vdd vdd sg13_hv_pmos w=2u l=0.45u ; input inverter
XM3 clkd clkb vss vss sg13_hv_nmos w=1u l=0.45u ; second inverter
XM4 clkd clkb vdd vdd sg13_hv_pmos w=2u l=0.45u ; second inverter

* non-overlapping sample and hold phases
XM5 sample clkd vss vss sg13_hv_nmos w=1u l=0.45u ; nor, sample phase
XM6 sample holdd na vdd sg13_hv_pmos w=4u l=0.45u ; nor, sample phase
XM7 na clkd vdd vdd sg13_hv_pmos w=4u l=0.45u ; nor, sample phase
XM8 sample holdd vss vss sg13_hv_nmos w=1u l=0.45u ; nor, sample phase
XM9 hold clkb vss vss sg13_hv_nmos w=1u l=0.45u ; nor, hold phase
XM10 hold sampled nb vdd sg13_hv_pmos w=4u l=0.45u ; nor, hold phase
XM11 nb clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ; nor, hold phase
XM12 hold sampled vss vss sg13_hv_nmos w=1u l=0.45u ; nor, hold phase
XM13 sampleb sample vss vss sg13_hv_nmos w=1u l=0.45u ; sample delay
XM14 sampleb sample vdd vdd sg13_hv_pmos w=2u l=0.45u ; sample delay
XM15 sampled sampleb vss vss sg13_hv_nmos w=1u l=0.45u ; sample delay
XM16 sampled sampleb vdd vdd sg13_hv_pmos w=2u l=0.45u ; sample delay
XM17 holdb hold vss vss sg13_hv_nmos w=1u l=0.45u ; hold delay, also the first eval stage
XM18 holdb hold vdd vdd sg13_hv_pmos w=2u l=0.45u ; hold delay, also the first eval stage
XM19 holdd holdb vss vss sg13_hv_nmos w=1u l=0.45u ; hold delay
XM20 holdd holdb vdd vdd sg13_hv_pmos w=2u l=0.45u ; hold delay

* evaluation delay
XM21 evalx holdb vss vss sg13_hv_nmos w=1u l=2u ; slow stage, lets vref settle on the sampling cap
XM22 evalx holdb vdd vdd sg13_hv_pmos w=2u l=2u ; slow stage
XM23 evalb evalx vss vss sg13_hv_nmos w=0.5u l=8u ; weak, ramps the tail on slowly
XM24 evalb evalx vdd vdd sg13_hv_pmos w=4u l=0.45u ; drives tail and resets

* sampling switches and vref capacitor
XM25 inp sample gp vss sg13_hv_nmos w=0.6u l=0.45u ; samples pk, small for low charge injection
XM26 inm sample gm vss sg13_hv_nmos w=0.6u l=0.45u ; samples rep, matches XM25
XM27 bottom sampled vss vss sg13_hv_nmos w=2u l=0.45u ; bottom plate to vss, opens after the top plate
XM28 bottom hold vref vss sg13_hv_nmos w=2u l=0.45u ; bottom plate to vref for the decision
XC1 gm bottom cap_cmim w=26u l=26u ; sampling capacitor, 1 pF
XC2 gp vss cap_cmim w=26u l=26u ; dummy, balances injection and kickback
XC3 gm vss cap_cmim w=13u l=13u ; trim, scales vref to the follower gain of 0.82
XC4 gp vss cap_cmim w=13u l=13u ; trim dummy

* strongarm
XM30 tail evalb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ; tail switch
XM31 dp gp tail vdd sg13_hv_pmos w=8u l=1u ng=2 ; input pair, sized for offset
XM32 dm gm tail vdd sg13_hv_pmos w=8u l=1u ng=2 ; input pair
XM33 lp lm dp vdd sg13_hv_pmos w=4u l=0.45u ; latch pmos
XM34 lm lp dm vdd sg13_hv_pmos w=4u l=0.45u ; latch pmos
XM35 lp lm vss vss sg13_hv_nmos w=2u l=0.45u ; latch nmos
XM36 lm lp vss vss sg13_hv_nmos w=2u l=0.45u ; latch nmos
XM37 dp evalb vss vss sg13_hv_nmos w=1u l=0.45u ; reset
XM38 dm evalb vss vss sg13_hv_nmos w=1u l=0.45u ; reset
XM39 lp evalb vss vss sg13_hv_nmos w=1u l=0.45u ; reset
XM40 lm evalb vss vss sg13_hv_nmos w=1u l=0.45u ; reset

* output inverters
XM41 setb lm vss vss sg13_hv_nmos w=1u l=0.45u ; set, low when inp wins
XM42 setb lm vdd vdd sg13_hv_pmos w=2u l=0.45u ; set
XM43 resetb lp vss vss sg13_hv_nmos w=1u l=0.45u ; reset, balances the latch load
XM44 resetb lp vdd vdd sg13_hv_pmos w=2u l=0.45u ; reset

* nand sr latch
XM45 out setb vdd vdd sg13_hv_pmos w=2u l=0.45u ; nand
XM46 out outb vdd vdd sg13_hv_pmos w=2u l=0.45u ; nand
XM47 out setb sa vss sg13_hv_nmos w=2u l=0.45u ; nand
XM48 sa outb vss vss sg13_hv_nmos w=2u l=0.45u ; nand
XM49 outb resetb vdd vdd sg13_hv_pmos w=2u l=0.45u ; nand
XM50 outb out vdd vdd sg13_hv_pmos w=2u l=0.45u ; nand
XM51 outb resetb sb vss sg13_hv_nmos w=2u l=0.45u ; nand
XM52 sb out vss vss sg13_hv_nmos w=2u l=0.45u ; nand
.ends
