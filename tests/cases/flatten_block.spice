* two-level block for the flattening tests
.subckt leaf a b vdd vss
XM1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 b c vss rppd w=0.5e-6 l=2e-6 m=1 b=0
.ends
.subckt top in out vin vss
xone in mid vin vss leaf
xtwo mid out vin 0 leaf
XM3 out in
+ vin vin sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends
