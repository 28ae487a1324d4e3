* ota_resistor: g1, 7 fingers of ota_gyrator
.subckt ota_resistor inp inn out vtail vcasn vcasp vdd vss
* input pair
XM1 d1 inp s1 vss sg13_hv_nmos w=2.45u l=2.7u ng=7 ; same finger as ota_gyrator
XM2 d2 inn s2 vss sg13_hv_nmos w=2.45u l=2.7u ng=7 ; matches XM1
* triode degeneration
XM3 s1 inp mid vss sg13_hv_nmos w=9.1u l=1.35u ng=7 ; K = 0.13, 8.2 uS a finger
XM4 mid inn s2 vss sg13_hv_nmos w=9.1u l=1.35u ng=7 ; matches XM3
* tail sources
XT1 s1 vtail vss vss sg13_hv_nmos w=39.2u l=2u ng=7 ; same density as ota_gyrator
XT2 s2 vtail vss vss sg13_hv_nmos w=39.2u l=2u ng=7 ; matches XT1
* pmos load and mirror, side 1
XRP1 vdd sp1 vss rppd w=0.84u l=32u ; gm R near 2 for noise
XP1 cp1 d1 sp1 vdd sg13_hv_pmos w=11.06u l=0.6u ng=7 ; 0.25 V overdrive, short for phase
XPC1 d1 vcasp cp1 vdd sg13_hv_pmos w=11.34u l=0.4u ng=7 ; equal Vds in the mirror
XRP1o vdd sp1o vss rppd w=0.84u l=32u ; matches XRP1
XP1o cp1o d1 sp1o vdd sg13_hv_pmos w=11.06u l=0.6u ng=7 ; 1:1 copy to out
XPC1o out vcasp cp1o vdd sg13_hv_pmos w=11.34u l=0.4u ng=7 ; output resistance
* pmos load and mirror, side 2
XRP2 vdd sp2 vss rppd w=0.84u l=32u ; matches XRP1
XP2 cp2 d2 sp2 vdd sg13_hv_pmos w=11.06u l=0.6u ng=7 ; matches XP1
XPC2 d2 vcasp cp2 vdd sg13_hv_pmos w=11.34u l=0.4u ng=7 ; matches XPC1
XRP2o vdd sp2o vss rppd w=0.84u l=32u ; matches XRP1
XP2o cp2o d2 sp2o vdd sg13_hv_pmos w=11.06u l=0.6u ng=7 ; 1:1 copy to turnaround
XPC2o dn vcasp cp2o vdd sg13_hv_pmos w=11.34u l=0.4u ng=7 ; matches XPC1o
* nmos turnaround
XNC dn vcasn cn vss sg13_hv_nmos w=4.27u l=0.45u ng=7 ; 0.2 V overdrive cascode
XN cn dn sn vss sg13_hv_nmos w=5.18u l=0.9u ng=7 ; 0.25 V overdrive, short for phase
XRN sn vss vss rppd w=0.84u l=51u ; gm R near 2 for noise
XNCo out vcasn cno vss sg13_hv_nmos w=4.27u l=0.45u ng=7 ; output resistance
XNo cno dn sno vss sg13_hv_nmos w=5.18u l=0.9u ng=7 ; 1:1 sink at out
XRNo sno vss vss rppd w=0.84u l=51u ; matches XRN
.ends
