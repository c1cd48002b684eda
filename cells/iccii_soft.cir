.subckt iccii_soft vdd vss y x xs z ref ib
*.pins y:in x:out xs:in z:out ref:in ib:in

* bias
XMB ib ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; diode for the 20 uA from bias, 0.38 V overdrive
XMR nr ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; 20 uA into the nmos diode
XMNR nr nr vss vss sg13_hv_nmos w=3u l=1u ng=2 ; nmos diode, 0.35 V overdrive

* y input fcs: each device has its own tail and the rppd between the
* sources sets the transconductance, so the pair stays linear over the
* code 0 swing and its gm tracks the oscillator's own resistors. the
* devices on y dump into the rails, so the reference pin carries no tail
* difference
XMPAY spay ib vdd vdd sg13_hv_pmos w=15u l=1u ng=3 ; 30 uA, 1.5 bias units
XMPBY spby ib vdd vdd sg13_hv_pmos w=15u l=1u ng=3 ; 30 uA
XRPY spay spby vss rppd w=0.5u l=30.5u b=0 ; 16 kohm, linear to 0.75 V at 30 uA
XPY1 vss y spay vdd sg13_hv_pmos w=50u l=2u ng=10 ; 0.2 V overdrive leaves the tail 0.4 V at 3.0 V, -40 C
XPY2 q ref spby vdd sg13_hv_pmos w=50u l=2u ng=10 ; ref side drives the gain node
XMNAY snay nr vss vss sg13_hv_nmos w=4.5u l=1u ng=3 ; 30 uA
XMNBY snby nr vss vss sg13_hv_nmos w=4.5u l=1u ng=3 ; 30 uA
XRNY snay snby vss rppd w=0.5u l=30.5u b=0 ; 16 kohm
XNY1 vdd y snay vss sg13_hv_nmos w=16u l=2u ng=4 ; 0.2 V overdrive
XNY2 q ref snby vss sg13_hv_nmos w=16u l=2u ng=4 ; ref side

* x input fcs, a copy of the y fcs
XMPAX spax ib vdd vdd sg13_hv_pmos w=15u l=1u ng=3 ; copy of XMPAY
XMPBX spbx ib vdd vdd sg13_hv_pmos w=15u l=1u ng=3 ; copy of XMPBY
XRPX spax spbx vss rppd w=0.5u l=30.5u b=0 ; copy of XRPY
XPX1 vss xs spax vdd sg13_hv_pmos w=50u l=2u ng=10 ; copy of XPY1
XPX2 q ref spbx vdd sg13_hv_pmos w=50u l=2u ng=10 ; copy of XPY2
XMNAX snax nr vss vss sg13_hv_nmos w=4.5u l=1u ng=3 ; copy of XMNAY
XMNBX snbx nr vss vss sg13_hv_nmos w=4.5u l=1u ng=3 ; copy of XMNBY
XRNX snax snbx vss rppd w=0.5u l=30.5u b=0 ; copy of XRNY
XNX1 vdd xs snax vss sg13_hv_nmos w=16u l=2u ng=4 ; copy of XNY1
XNX2 q ref snbx vss sg13_hv_nmos w=16u l=2u ng=4 ; copy of XNY2

* output fcs
XMPO spo ib vdd vdd sg13_hv_pmos w=200u l=1u ng=40 ; 400 uA, 280 uA at the slow bias, above the 0.26 mA peak at code 0
XMNO sno nr vss vss sg13_hv_nmos w=60u l=1u ng=40 ; 400 uA
XM13 x q sno vss sg13_hv_nmos w=36u l=0.5u ng=6 ; 0.2 V overdrive, x pole near 1 GHz
XM14 z ref sno vss sg13_hv_nmos w=36u l=0.5u ng=6 ; z side
XM15 x q spo vdd sg13_hv_pmos w=60u l=0.5u ng=10 ; 0.3 V overdrive
XM16 z ref spo vdd sg13_hv_pmos w=60u l=0.5u ng=10 ; z side

* compensation
XCC x q cap_cmim w=10u l=10u ; 110 fF miller cap: the ladder at code 31 loads xa least, and 70 fF left 52 degrees there

* compression of the z current: two floating pairs whose linear terms cancel
* by construction. pair n (cross-coupled, full swing) gives -gm/2, pair p
* (twice the devices and tail, half the swing from the rppd divider) gives
* +gm/2, so only device ratios set the cancellation, and what remains rises
* with the cube of v(z) until pair n steers fully. drains sit on z and
* ref, so the signal current returns to mid. both pairs are referred to
* zlp, the mean of z, because a dc offset of v2 would otherwise raise
* their conductance with its square and pull th down at every seed
XMTN sn nr vss vss sg13_hv_nmos w=18u l=1u ng=12 ; 120 uA, six bias units
XMTP sp nr vss vss sg13_hv_nmos w=36u l=1u ng=24 ; 240 uA, twice the pair n tail
XMN1 ref z sn vss sg13_hv_nmos w=36u l=1u ng=9 ; 0.23 V overdrive, steers fully near 0.33 V
XMN2 z zlp sn vss sg13_hv_nmos w=36u l=1u ng=9 ; z side: current into z rises with v(z)
XMP1 z zh sp vss sg13_hv_nmos w=72u l=1u ng=18 ; two units of XMN1, half the swing
XMP2 ref zlp sp vss sg13_hv_nmos w=72u l=1u ng=18 ; ref side of pair p
XPC1 ref ib vdd vdd sg13_hv_pmos w=90u l=1u ng=18 ; 180 uA, half of both tails, into ref
XPC2 z ib vdd vdd sg13_hv_pmos w=90u l=1u ng=18 ; 180 uA into z
XRD1 z zh vss rppd w=0.5u l=96u b=0 ; 50 kohm, halves the swing for pair p
XRD2 zh zlp vss rppd w=0.5u l=96u b=0 ; 50 kohm, 2 % of 1/R2 as a fixed load
XCD1 z zh cap_cmim w=7.8u l=7.8u ; 0.09 pF trims the divider, cuts the quadrature current of pair p to 1 % of 1/R2
XRLP z zlp vss rppd w=0.5u l=190u b=0 ; 100 kohm and 5 pF take the mean of z, corner near 300 kHz
XCLP zlp ref cap_cmim w=58u l=58u ; 5 pF
.ends
