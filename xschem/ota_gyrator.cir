* ota_gyrator: g2 and g3, 25 fingers
.subckt ota_gyrator inp inn out vtail vcasn vcasp vdd vss
* input pair
XM1 d1 inp s1 vss sg13_hv_nmos w=8.75u l=2.7u ng=25 ; long for 0.47 V Vdsat, sets the linear range
XM2 d2 inn s2 vss sg13_hv_nmos w=8.75u l=2.7u ng=25 ; matches XM1
* triode degeneration
XM3 s1 inp mid vss sg13_hv_nmos w=32.5u l=1.35u ng=25 ; K = 0.13, trims Gm to 8.2 uS a finger
XM4 mid inn s2 vss sg13_hv_nmos w=32.5u l=1.35u ng=25 ; matches XM3
* tail sources
XT1 s1 vtail vss vss sg13_hv_nmos w=140u l=2u ng=25 ; 3.1 uA a finger, 0.17 V Vdsat for headroom
XT2 s2 vtail vss vss sg13_hv_nmos w=140u l=2u ng=25 ; matches XT1
* pmos load and mirror, side 1
XRP1 vdd sp1 vss rppd w=3u l=32u ; 0.21 V drop, gm R near 2 for noise
XP1 cp1 d1 sp1 vdd sg13_hv_pmos w=39.5u l=0.6u ng=25 ; 0.21 V Vdsat, short for phase
XPC1 d1 vcasp cp1 vdd sg13_hv_pmos w=40.5u l=0.4u ng=25 ; equal Vds in the mirror
XRP1o vdd sp1o vss rppd w=3u l=32u ; matches XRP1
XP1o cp1o d1 sp1o vdd sg13_hv_pmos w=39.5u l=0.6u ng=25 ; 1:1 copy to out
XPC1o out vcasp cp1o vdd sg13_hv_pmos w=40.5u l=0.4u ng=25 ; output resistance
* pmos load and mirror, side 2
XRP2 vdd sp2 vss rppd w=3u l=32u ; matches XRP1
XP2 cp2 d2 sp2 vdd sg13_hv_pmos w=39.5u l=0.6u ng=25 ; matches XP1
XPC2 d2 vcasp cp2 vdd sg13_hv_pmos w=40.5u l=0.4u ng=25 ; matches XPC1
XRP2o vdd sp2o vss rppd w=3u l=32u ; matches XRP1
XP2o cp2o d2 sp2o vdd sg13_hv_pmos w=39.5u l=0.6u ng=25 ; 1:1 copy to turnaround
XPC2o dn vcasp cp2o vdd sg13_hv_pmos w=40.5u l=0.4u ng=25 ; matches XPC1o
* nmos turnaround
XNC dn vcasn cn vss sg13_hv_nmos w=15.25u l=0.45u ng=25 ; 0.18 V Vdsat cascode
XN cn dn sn vss sg13_hv_nmos w=18.5u l=0.9u ng=25 ; 0.9 um against flicker, phase still small
XRN sn vss vss rppd w=3u l=51u ; 0.34 V drop, degeneration for noise
XNCo out vcasn cno vss sg13_hv_nmos w=15.25u l=0.45u ng=25 ; output resistance
XNo cno dn sno vss sg13_hv_nmos w=18.5u l=0.9u ng=25 ; 1:1 sink at out
XRNo sno vss vss rppd w=3u l=51u ; matches XRN
.ends
