* two-level netlist for the device walker
.subckt leaf a b vdd vss
XM1 a b vss vss sg13_hv_nmos w=1u l=1u ng=1
XM3 a b vss vss sg13_hv_nmos w=1u l=1u ng=1
XP1 a b vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XR1 a b vss rppd w=1u l=1u b=0 m=1
.ends
.subckt bias vdd vss out
XN9 out out vss vss sg13_hv_nmos w=1u l=1u ng=1
Xrep out vss vdd vss leaf
.ends
