.subckt r4dac vdd vss a b d0 d1 d2 d3 d4
*.pins a:io b:io d0:in d1:in d2:in d3:in d4:in
XRF a n0 vss rppd w=2u l=11.965u b=0 ; fixed part, R4 at code 0 less the shorted segments
XR0 n0 n1 vss rppd w=8u l=0.89u b=0 ; 37.7 ohm, with the 57 ohm switch the step is 15 ohm
XR1 n1 n2 vss rppd w=8u l=1.55u b=0 ; 59 ohm, step 30 ohm
XR2 n2 n3 vss rppd w=8u l=2.68u b=0 ; 95.7 ohm, step 60 ohm
XR3 n3 n4 vss rppd w=8u l=4.72u b=0 ; 162 ohm, step 120 ohm
XR4 n4 b vss rppd w=8u l=8.58u b=0 ; 288 ohm, step 240 ohm

XMN0 n0 e0 n1 vss sg13_hv_nmos w=60u l=0.45u ng=12 ; equal switches, 57 ohm near mid, segments corrected for it
XMP0 n0 d0 n1 vdd sg13_hv_pmos w=30u l=0.45u ng=6 ; helps the nmos at the top of the swing
XMN1 n1 e1 n2 vss sg13_hv_nmos w=60u l=0.45u ng=12 ; switch
XMP1 n1 d1 n2 vdd sg13_hv_pmos w=30u l=0.45u ng=6 ; switch
XMN2 n2 e2 n3 vss sg13_hv_nmos w=60u l=0.45u ng=12 ; switch
XMP2 n2 d2 n3 vdd sg13_hv_pmos w=30u l=0.45u ng=6 ; switch
XMN3 n3 e3 n4 vss sg13_hv_nmos w=60u l=0.45u ng=12 ; switch
XMP3 n3 d3 n4 vdd sg13_hv_pmos w=30u l=0.45u ng=6 ; switch
XMN4 n4 e4 b vss sg13_hv_nmos w=60u l=0.45u ng=12 ; switch
XMP4 n4 d4 b vdd sg13_hv_pmos w=30u l=0.45u ng=6 ; switch

XMI0 e0 d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement
XMJ0 e0 d0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bit complement
XMI1 e1 d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement
XMJ1 e1 d1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bit complement
XMI2 e2 d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement
XMJ2 e2 d2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bit complement
XMI3 e3 d3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement
XMJ3 e3 d3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bit complement
XMI4 e4 d4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement
XMJ4 e4 d4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; bit complement
.ends
