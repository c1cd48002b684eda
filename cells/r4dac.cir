.subckt r4dac vdd vss a b d0 d1 d2 d3 d4
*.pins a:io b:io d0:in d1:in d2:in d3:in d4:in
XRF a n0 vss rppd w=2u l=12.63u b=0 ; width of r2 so it tracks r2, code 15.5 plus 15 ohm of x resistance equals r2 at tt
XU0A m0 n1 vss rppd w=16u l=1.58u b=0 ; 30 ohm unit, wide so its heads are 15 % of it; two in parallel make the 15 ohm lsb
XU0B m0 n1 vss rppd w=16u l=1.58u b=0
XU1 m1 n2 vss rppd w=16u l=1.58u b=0
XU2A m2 u2 vss rppd w=16u l=1.58u b=0
XU2B u2 n3 vss rppd w=16u l=1.58u b=0
XU3A m3 u3a vss rppd w=16u l=1.58u b=0
XU3B u3a u3b vss rppd w=16u l=1.58u b=0
XU3C u3b u3c vss rppd w=16u l=1.58u b=0
XU3D u3c n4 vss rppd w=16u l=1.58u b=0
XU4A m4 u4a vss rppd w=16u l=1.58u b=0
XU4B u4a u4b vss rppd w=16u l=1.58u b=0
XU4C u4b u4c vss rppd w=16u l=1.58u b=0
XU4D u4c u4d vss rppd w=16u l=1.58u b=0
XU4E u4d u4e vss rppd w=16u l=1.58u b=0
XU4F u4e u4f vss rppd w=16u l=1.58u b=0
XU4G u4f u4g vss rppd w=16u l=1.58u b=0
XU4H u4g b vss rppd w=16u l=1.58u b=0
XSN0 n0 e0 n1 vss sg13_hv_nmos w=160u l=0.45u ng=32 ; on for a 0 bit, 15 ohm, pmos three times the nmos so r stays flat over the node voltage
XSP0 n0 d0 n1 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XTN0 n0 d0 m0 vss sg13_hv_nmos w=160u l=0.45u ng=32 ; on for a 1 bit, equal to the bypass, so the step is the units alone
XTP0 n0 e0 m0 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XSN1 n1 e1 n2 vss sg13_hv_nmos w=160u l=0.45u ng=32
XSP1 n1 d1 n2 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XTN1 n1 d1 m1 vss sg13_hv_nmos w=160u l=0.45u ng=32
XTP1 n1 e1 m1 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XSN2 n2 e2 n3 vss sg13_hv_nmos w=160u l=0.45u ng=32
XSP2 n2 d2 n3 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XTN2 n2 d2 m2 vss sg13_hv_nmos w=160u l=0.45u ng=32
XTP2 n2 e2 m2 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XSN3 n3 e3 n4 vss sg13_hv_nmos w=160u l=0.45u ng=32
XSP3 n3 d3 n4 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XTN3 n3 d3 m3 vss sg13_hv_nmos w=160u l=0.45u ng=32
XTP3 n3 e3 m3 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XSN4 n4 e4 b vss sg13_hv_nmos w=160u l=0.45u ng=32
XSP4 n4 d4 b vdd sg13_hv_pmos w=480u l=0.45u ng=96
XTN4 n4 d4 m4 vss sg13_hv_nmos w=160u l=0.45u ng=32
XTP4 n4 e4 m4 vdd sg13_hv_pmos w=480u l=0.45u ng=96
XMI0 e0 d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit complement, the later edge keeps one path on through every change
XMJ0 e0 d0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMI1 e1 d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMJ1 e1 d1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMI2 e2 d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMJ2 e2 d2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMI3 e3 d3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMJ3 e3 d3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMI4 e4 d4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMJ4 e4 d4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends
