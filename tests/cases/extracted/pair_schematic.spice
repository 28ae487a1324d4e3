** a follower pair with a resistor load, schematic
.subckt pair inp out vdd vss
XM1 vdd inp s vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XT s bias vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XR vdd out vss rppd w=1u l=10u m=1 b=0
XM2 out s vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XB bias bias vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends
