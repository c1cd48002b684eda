.subckt midgen vdd vss mid tap
*.pins mid:out tap:out
XRT vdd tap vss rppd w=1u l=89.2u b=0 ; top, 23.3 kohm, 69 uA at 3.3 V keeps the divider under 0.1 mA at 3.6 V
XRM tap mid vss rppd w=1u l=2.53u b=0 ; 727 ohm, 50 mV over mid at 3.3 V
XRB mid vss vss rppd w=1u l=92u b=0 ; bottom, 24 kohm, equals top plus tap segment
XC1 mid vss cap_cmim w=70u l=70u ; bypass, three 7.3 pF devices under the 5625 um2 limit
XC2 mid vss cap_cmim w=70u l=70u ; bypass, 22 pF in all holds 4 MHz ripple under 2 mV for 1 uA
XC3 mid vss cap_cmim w=70u l=70u ; bypass
XC4 tap mid cap_cmim w=20u l=20u ; 0.6 pF keeps tap on mid for fast steps
.ends
