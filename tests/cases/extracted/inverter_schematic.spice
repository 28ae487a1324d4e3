** an inverter, schematic
.subckt inverter in out vdd vss
XN out in vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XP out in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
