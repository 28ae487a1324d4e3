* cap_array: typed out by xschem/cap_units.py, edit that script
.subckt cap_array bp lp vss
* c1 on bp, 20 units of 1.45 pF
XC1_00 bp vss cap_cmim w=31u l=31u ; 31 um square, 1.45 pF unit
XC1_01 bp vss cap_cmim w=31u l=31u
XC1_02 bp vss cap_cmim w=31u l=31u
XC1_03 bp vss cap_cmim w=31u l=31u
XC1_04 bp vss cap_cmim w=31u l=31u
XC1_05 bp vss cap_cmim w=31u l=31u
XC1_06 bp vss cap_cmim w=31u l=31u
XC1_07 bp vss cap_cmim w=31u l=31u
XC1_08 bp vss cap_cmim w=31u l=31u
XC1_09 bp vss cap_cmim w=31u l=31u
XC1_10 bp vss cap_cmim w=31u l=31u
XC1_11 bp vss cap_cmim w=31u l=31u
XC1_12 bp vss cap_cmim w=31u l=31u
XC1_13 bp vss cap_cmim w=31u l=31u
XC1_14 bp vss cap_cmim w=31u l=31u
XC1_15 bp vss cap_cmim w=31u l=31u
XC1_16 bp vss cap_cmim w=31u l=31u
XC1_17 bp vss cap_cmim w=31u l=31u
XC1_18 bp vss cap_cmim w=31u l=31u
XC1_19 bp vss cap_cmim w=31u l=31u
* c2 on lpc, 22 units of 1.45 pF
XC2_00 lpc vss cap_cmim w=31u l=31u ; 31 um square, 1.45 pF unit
XC2_01 lpc vss cap_cmim w=31u l=31u
XC2_02 lpc vss cap_cmim w=31u l=31u
XC2_03 lpc vss cap_cmim w=31u l=31u
XC2_04 lpc vss cap_cmim w=31u l=31u
XC2_05 lpc vss cap_cmim w=31u l=31u
XC2_06 lpc vss cap_cmim w=31u l=31u
XC2_07 lpc vss cap_cmim w=31u l=31u
XC2_08 lpc vss cap_cmim w=31u l=31u
XC2_09 lpc vss cap_cmim w=31u l=31u
XC2_10 lpc vss cap_cmim w=31u l=31u
XC2_11 lpc vss cap_cmim w=31u l=31u
XC2_12 lpc vss cap_cmim w=31u l=31u
XC2_13 lpc vss cap_cmim w=31u l=31u
XC2_14 lpc vss cap_cmim w=31u l=31u
XC2_15 lpc vss cap_cmim w=31u l=31u
XC2_16 lpc vss cap_cmim w=31u l=31u
XC2_17 lpc vss cap_cmim w=31u l=31u
XC2_18 lpc vss cap_cmim w=31u l=31u
XC2_19 lpc vss cap_cmim w=31u l=31u
XC2_20 lpc vss cap_cmim w=31u l=31u
XC2_21 lpc vss cap_cmim w=31u l=31u
XRc lp lpc vss rppd w=45u l=10u b=0 m=1 ; 59 Ohm of phase lead for the drawn gyrator
.ends
