.subckt iccii vdd vss y x xs z ref ib
*.pins y:in x:out xs:in z:out ref:in ib:in
XMB ib ib vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ; bias diode, 20 uA at 0.4 V overdrive
XMR nr ib vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ; reference for the nmos tails
XMNR nr nr vss vss sg13_hv_nmos w=4u l=1u ng=2 ; nmos bias diode
XMPY spy ib vdd vdd sg13_hv_pmos w=12u l=1u ng=3 ; y fcs pmos tail, 30 uA
XMNY sny nr vss vss sg13_hv_nmos w=6u l=1u ng=3 ; y fcs nmos tail, 30 uA
XM1 p y sny vss sg13_hv_nmos w=2u l=1.5u ng=2 ; y pair, 0.45 V overdrive for the input range
XM2 q ref sny vss sg13_hv_nmos w=2u l=1.5u ng=2 ; y pair, ref side
XM3 p y spy vdd sg13_hv_pmos w=8u l=1.5u ng=2 ; y pair, matches nmos overdrive
XM4 q ref spy vdd sg13_hv_pmos w=8u l=1.5u ng=2 ; y pair, ref side
XMPX spx ib vdd vdd sg13_hv_pmos w=12u l=1u ng=3 ; x fcs pmos tail, 30 uA
XMNX snx nr vss vss sg13_hv_nmos w=6u l=1u ng=3 ; x fcs nmos tail, 30 uA
XM7 p xs snx vss sg13_hv_nmos w=2u l=1.5u ng=2 ; x pair, copy of the y pair
XM8 q ref snx vss sg13_hv_nmos w=2u l=1.5u ng=2 ; x pair, ref side
XM9 p xs spx vdd sg13_hv_pmos w=8u l=1.5u ng=2 ; x pair
XM10 q ref spx vdd sg13_hv_pmos w=8u l=1.5u ng=2 ; x pair, ref side
XMPP p p vdd vdd sg13_hv_pmos w=4u l=10u ng=1 ; self-biased inverter holds p near mid supply
XMNP p p vss vss sg13_hv_nmos w=2.5u l=10u ng=1 ; and takes the tail mismatch
XMPO spo ib vdd vdd sg13_hv_pmos w=120u l=1u ng=30 ; output fcs pmos tail, 300 uA
XMNO sno nr vss vss sg13_hv_nmos w=60u l=1u ng=30 ; output fcs nmos tail, 300 uA
XM13 x q sno vss sg13_hv_nmos w=32u l=0.5u ng=4 ; output pair, x side
XM14 z p sno vss sg13_hv_nmos w=32u l=0.5u ng=4 ; output pair, z side
XM15 x q spo vdd sg13_hv_pmos w=80u l=0.5u ng=8 ; output pair, x side
XM16 z p spo vdd sg13_hv_pmos w=80u l=0.5u ng=8 ; output pair, z side
XCC x q cap_cmim w=8u l=8u ; miller compensation, 0.1 pF
.ends
