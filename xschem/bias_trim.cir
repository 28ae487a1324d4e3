* bias_trim: Gm lock, trim DAC, vref and cascode biases
.subckt bias_trim vdd vss iref trim0 trim1 trim2 trim3 vref vtail vcasn vcasp

* reference current mirror
Xpref iref iref vdd vdd sg13_hv_pmos w=24u l=4u ng=4 ; 10 uA at about 1 V Vsg
Xpsrc inp iref vdd vdd sg13_hv_pmos w=24u l=4u ng=4 ; I_REF into R_REF
Xpfeed ncas iref vdd vdd sg13_hv_pmos w=24u l=4u ng=4 ; I_REF into the DAC diode
Xpea eas iref vdd vdd sg13_hv_pmos w=24u l=4u ng=4 ; 10 uA error amplifier tail

* reference resistor
* The centre tap reaches vref through 208 kOhm and has its own capacitor.
* This keeps the source and sink noise and their DC mismatch off vref.
Xrref1 inp tap vss rppd w=2u l=38.3u b=0 m=1 ; half of 9.975 kOhm
Xrref2 tap inn vss rppd w=2u l=38.3u b=0 m=1 ; half of 9.975 kOhm
Xctap tap vss cap_cmim w=75u l=75u ; shunts mirror noise at the tap
Xrcm1 tap cm1 vss rppd w=0.5u l=50u b=0 m=1 ; unit of the 208 kOhm tap resistor
Xrcm2 cm1 cm2 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm3 cm2 cm3 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm4 cm3 cm4 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm5 cm4 cm5 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm6 cm5 cm6 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm7 cm6 cm7 vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit
Xrcm8 cm7 vref vss rppd w=0.5u l=50u b=0 m=1 ; tap resistor unit

* dac
* Every leg is cascoded, so its bottom device sits at the diode's Vds.
* Without it the legs and the R_REF sink run 4 % high and pull vref down.
Xndac ndac ndac vss vss sg13_hv_nmos w=87u l=4u ng=87 ; 87 units carry I_REF, k = 50/87
Xndc ncas ncas ndac vss sg13_hv_nmos w=87u l=1u ng=87 ; cascode gate reference
Xnsink msink ndac vss vss sg13_hv_nmos w=87u l=4u ng=87 ; returns I_REF from R_REF
Xcsink inn ncas msink vss sg13_hv_nmos w=87u l=1u ng=87 ; sink cascode
Xnbase mbase ndac vss vss sg13_hv_nmos w=35u l=4u ng=35 ; d = 0.70 base
Xcbase x ncas mbase vss sg13_hv_nmos w=35u l=1u ng=35 ; base cascode
Xnbit0 m0 ndac vss vss sg13_hv_nmos w=2u l=4u ng=2 ; 0.04 step
Xcbit0 c0 ncas m0 vss sg13_hv_nmos w=2u l=1u ng=2 ; bit cascode
Xsw0 x trim0 c0 vss sg13_hv_nmos w=1u l=0.5u ng=1 ; small drop at 0.2 uA
Xnbit1 m1 ndac vss vss sg13_hv_nmos w=4u l=4u ng=4 ; 0.08 step
Xcbit1 c1 ncas m1 vss sg13_hv_nmos w=4u l=1u ng=4 ; bit cascode
Xsw1 x trim1 c1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ; small drop at 0.4 uA
Xnbit2 m2 ndac vss vss sg13_hv_nmos w=8u l=4u ng=8 ; 0.16 step
Xcbit2 c2 ncas m2 vss sg13_hv_nmos w=8u l=1u ng=8 ; bit cascode
Xsw2 x trim2 c2 vss sg13_hv_nmos w=1u l=0.5u ng=1 ; small drop at 0.9 uA
Xnbit3 m3 ndac vss vss sg13_hv_nmos w=16u l=4u ng=16 ; 0.32 step
Xcbit3 c3 ncas m3 vss sg13_hv_nmos w=16u l=1u ng=16 ; bit cascode
Xsw3 x trim3 c3 vss sg13_hv_nmos w=2u l=0.5u ng=1 ; small drop at 1.7 uA

* replica
Xrep inp inn x vtail vcasn vcasp vdd vss ota_resistor ; exact copy of the g1 OTA

* error amplifier
Xea1 ead vref eas vdd sg13_hv_pmos w=20u l=1u ng=4 ; gm near 80 uS
Xea2 vtail x eas vdd sg13_hv_pmos w=20u l=1u ng=4 ; gm near 80 uS
Xen1 ead ead vss vss sg13_hv_nmos w=2u l=2u ng=1 ; mirror load
Xen2 vtail ead vss vss sg13_hv_nmos w=2u l=2u ng=1 ; mirror load
Xrz vtail cz vss rppd w=1u l=50u b=0 m=1 ; cancels the right-half-plane zero
Xcl1 x cz cap_cmim w=75u l=80u ; loop capacitor, 36 pF in all
Xcl2 x cz cap_cmim w=75u l=80u ; loop capacitor
Xcl3 x cz cap_cmim w=75u l=80u ; loop capacitor
Xcl4 x cz cap_cmim w=75u l=80u ; loop capacitor
Xct1 vtail vss cap_cmim w=75u l=75u ; filters vtail noise at 1 MHz
Xct2 vtail vss cap_cmim w=75u l=75u ; filters vtail noise at 1 MHz

* vtail clamp
* Above the tails' saturation edge the replica current can fall below the code-15 target
* and hold vtail high. sc copies the replica tail drains, so Xdet turns on at that edge
* in every corner, and Xsink takes 10 times its current.
Xmc vdd vref sc vss sg13_hv_nmos w=0.35u l=2.7u ng=1 ; one finger of the replica input
Xtc sc vtail vss vss sg13_hv_nmos w=5.6u l=2u ng=1 ; one finger of the replica tail
Xdet pd vtail sc vss sg13_hv_nmos w=5u l=2u ng=5 ; under 20 nA at every lock
Xpd pd pd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; detector current mirror
Xpm nd pd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; matches Xpd
Xnd nd nd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; sink mirror
Xsink vtail nd vss vss sg13_hv_nmos w=10u l=2u ng=10 ; takes the 10 uA below 1.15 V
* While the amplifier is saturated, the DAC pulls x low. Xxclamp stops x about
* 0.3 V below vref, so recovery after a fast ramp is quick.
Xxclamp vdd vxclamp x vss sg13_hv_nmos w=2u l=1u ng=1 ; off by 0.3 V at lock

* cascode bias
Xma vcasp vref sa vss sg13_hv_nmos w=1.05u l=2.7u ng=3 ; three replica input fingers
Xta sa vtail vss vss sg13_hv_nmos w=16.8u l=2u ng=3 ; three replica tail fingers at their Vds
Xra vdd ra vss rppd w=0.73u l=16u b=0 m=1 ; part of the load drop
Xda vcasp vcasp ra vdd sg13_hv_pmos w=3u l=4u ng=1 ; extra Vsg for saturation margin
* The vcasn branch takes its current from a plain PMOS mirror. A copy of Xda would need Xda's large
* Vsd, which the vcasn diode leaves it only at low current.
Xmb pn vref sb vss sg13_hv_nmos w=1.05u l=2.7u ng=3 ; three replica input fingers, as Xma
Xtb sb vtail vss vss sg13_hv_nmos w=16.8u l=2u ng=3 ; three replica tail fingers, as Xta
Xpn pn pn vdd vdd sg13_hv_pmos w=12u l=1u ng=2 ; 0.25 V overdrive
Xpb vcasn pn vdd vdd sg13_hv_pmos w=12u l=1u ng=2 ; copies the branch into the vcasn diode
Xdb vcasn vcasn qb vss sg13_hv_nmos w=1.35u l=3.5u ng=1 ; extra Vgs for saturation margin
Xrq qb vss vss rppd w=0.73u l=102u b=0 m=1 ; matches the OTA source resistor

* vref divider
Xrd1 vdd d1 vss rppd w=1u l=50u b=0 m=1 ; unit of 28, about 9 uA
Xrd2 d1 d2 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd3 d2 d3 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd4 d3 d4 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd5 d4 d5 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd6 d5 d6 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd7 d6 vxclamp vss rppd w=1u l=50u b=0 m=1 ; unit, x clamp gate at 21 of 28
Xrd8 vxclamp d8 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd9 d8 d9 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd10 d9 d10 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd11 d10 d11 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd12 d11 vref vss rppd w=1u l=50u b=0 m=1 ; unit, vref at 16 of 28
Xrd13 vref d13 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd14 d13 d14 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd15 d14 d15 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd16 d15 d16 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd17 d16 d17 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd18 d17 d18 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd19 d18 d19 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd20 d19 d20 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd21 d20 d21 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd22 d21 d22 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd23 d22 d23 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd24 d23 d24 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd25 d24 d25 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd26 d25 d26 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd27 d26 d27 vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xrd28 d27 vss vss rppd w=1u l=50u b=0 m=1 ; divider unit
Xcr1 vref vss cap_cmim w=75u l=75u ; vref noise below 5 nV at 1 MHz
Xcr2 vref vss cap_cmim w=75u l=75u ; vref noise filter
Xcr3 vref vss cap_cmim w=75u l=75u ; vref noise filter
.ends bias_trim
