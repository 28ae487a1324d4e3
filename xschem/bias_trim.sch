v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_trim: typed out by xschem/draw.py from xschem/bias_trim.cir; edit the table, not this file} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 1 {name=p1 lab=vss}
C {iopin.sym} -300 80 0 1 {name=p2 lab=iref}
C {iopin.sym} -300 120 0 1 {name=p3 lab=trim0}
C {iopin.sym} -300 160 0 1 {name=p4 lab=trim1}
C {iopin.sym} -300 200 0 1 {name=p5 lab=trim2}
C {iopin.sym} -300 240 0 1 {name=p6 lab=trim3}
C {iopin.sym} -300 280 0 1 {name=p7 lab=vref}
C {iopin.sym} -300 320 0 1 {name=p8 lab=vtail}
C {iopin.sym} -300 360 0 1 {name=p9 lab=vcasn}
C {iopin.sym} -300 400 0 1 {name=p10 lab=vcasp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=pref model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=iref}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=vdd}
T {10 uA at about 1 V Vsg} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=psrc model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 190 0 0 {name=l1_D lab=inp}
C {lab_pin.sym} -20 160 0 1 {name=l1_G lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l1_S lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l1_B lab=vdd}
T {I_REF into R_REF} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=pfeed model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 350 0 0 {name=l2_D lab=ncas}
C {lab_pin.sym} -20 320 0 1 {name=l2_G lab=iref}
C {lab_pin.sym} 20 290 0 0 {name=l2_S lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l2_B lab=vdd}
T {I_REF into the DAC diode} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=pea model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 510 0 0 {name=l3_D lab=eas}
C {lab_pin.sym} -20 480 0 1 {name=l3_G lab=iref}
C {lab_pin.sym} 20 450 0 0 {name=l3_S lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l3_B lab=vdd}
T {10 uA error amplifier tail} 110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=rref1 model=rppd spiceprefix=X body=vss w=2u l=38.3u b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l4_P lab=inp}
C {lab_pin.sym} 0 670 0 0 {name=l4_M lab=tap}
T {half of 9.975 kOhm} 110 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=rref2 model=rppd spiceprefix=X body=vss w=2u l=38.3u b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l5_P lab=tap}
C {lab_pin.sym} 0 830 0 0 {name=l5_M lab=inn}
T {half of 9.975 kOhm} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=ctap model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 0 930 0 0 {name=l6_c0 lab=tap}
C {lab_pin.sym} 0 990 0 0 {name=l6_c1 lab=vss}
T {shunts mirror noise at the tap} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=rcm1 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l7_P lab=tap}
C {lab_pin.sym} 0 1150 0 0 {name=l7_M lab=cm1}
T {unit of the 208 kOhm tap resistor} 110 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=rcm2 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l8_P lab=cm1}
C {lab_pin.sym} 420 30 0 0 {name=l8_M lab=cm2}
T {tap resistor unit} 530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=rcm3 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l9_P lab=cm2}
C {lab_pin.sym} 420 190 0 0 {name=l9_M lab=cm3}
T {tap resistor unit} 530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=rcm4 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l10_P lab=cm3}
C {lab_pin.sym} 420 350 0 0 {name=l10_M lab=cm4}
T {tap resistor unit} 530 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 480 0 0 {name=rcm5 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 450 0 0 {name=l11_P lab=cm4}
C {lab_pin.sym} 420 510 0 0 {name=l11_M lab=cm5}
T {tap resistor unit} 530 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=rcm6 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 610 0 0 {name=l12_P lab=cm5}
C {lab_pin.sym} 420 670 0 0 {name=l12_M lab=cm6}
T {tap resistor unit} 530 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=rcm7 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l13_P lab=cm6}
C {lab_pin.sym} 420 830 0 0 {name=l13_M lab=cm7}
T {tap resistor unit} 530 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 960 0 0 {name=rcm8 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1}
C {lab_pin.sym} 420 930 0 0 {name=l14_P lab=cm7}
C {lab_pin.sym} 420 990 0 0 {name=l14_M lab=vref}
T {tap resistor unit} 530 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1120 0 0 {name=ndac model=sg13_hv_nmos spiceprefix=X w=87u l=4u ng=87 m=1}
C {lab_pin.sym} 440 1090 0 0 {name=l15_D lab=ndac}
C {lab_pin.sym} 400 1120 0 1 {name=l15_G lab=ndac}
C {lab_pin.sym} 440 1150 0 0 {name=l15_S lab=vss}
C {lab_pin.sym} 440 1120 0 0 {name=l15_B lab=vss}
T {87 units carry I_REF, k = 50/87} 530 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=ndc model=sg13_hv_nmos spiceprefix=X w=87u l=1u ng=87 m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l16_D lab=ncas}
C {lab_pin.sym} 820 0 0 1 {name=l16_G lab=ncas}
C {lab_pin.sym} 860 30 0 0 {name=l16_S lab=ndac}
C {lab_pin.sym} 860 0 0 0 {name=l16_B lab=vss}
T {cascode gate reference} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=nsink model=sg13_hv_nmos spiceprefix=X w=87u l=4u ng=87 m=1}
C {lab_pin.sym} 860 130 0 0 {name=l17_D lab=msink}
C {lab_pin.sym} 820 160 0 1 {name=l17_G lab=ndac}
C {lab_pin.sym} 860 190 0 0 {name=l17_S lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l17_B lab=vss}
T {returns I_REF from R_REF} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=csink model=sg13_hv_nmos spiceprefix=X w=87u l=1u ng=87 m=1}
C {lab_pin.sym} 860 290 0 0 {name=l18_D lab=inn}
C {lab_pin.sym} 820 320 0 1 {name=l18_G lab=ncas}
C {lab_pin.sym} 860 350 0 0 {name=l18_S lab=msink}
C {lab_pin.sym} 860 320 0 0 {name=l18_B lab=vss}
T {sink cascode} 950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=nbase model=sg13_hv_nmos spiceprefix=X w=35u l=4u ng=35 m=1}
C {lab_pin.sym} 860 450 0 0 {name=l19_D lab=mbase}
C {lab_pin.sym} 820 480 0 1 {name=l19_G lab=ndac}
C {lab_pin.sym} 860 510 0 0 {name=l19_S lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l19_B lab=vss}
T {d = 0.70 base} 950 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=cbase model=sg13_hv_nmos spiceprefix=X w=35u l=1u ng=35 m=1}
C {lab_pin.sym} 860 610 0 0 {name=l20_D lab=x}
C {lab_pin.sym} 820 640 0 1 {name=l20_G lab=ncas}
C {lab_pin.sym} 860 670 0 0 {name=l20_S lab=mbase}
C {lab_pin.sym} 860 640 0 0 {name=l20_B lab=vss}
T {base cascode} 950 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=nbit0 model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=2 m=1}
C {lab_pin.sym} 860 770 0 0 {name=l21_D lab=m0}
C {lab_pin.sym} 820 800 0 1 {name=l21_G lab=ndac}
C {lab_pin.sym} 860 830 0 0 {name=l21_S lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l21_B lab=vss}
T {0.04 step} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=cbit0 model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=2 m=1}
C {lab_pin.sym} 860 930 0 0 {name=l22_D lab=c0}
C {lab_pin.sym} 820 960 0 1 {name=l22_G lab=ncas}
C {lab_pin.sym} 860 990 0 0 {name=l22_S lab=m0}
C {lab_pin.sym} 860 960 0 0 {name=l22_B lab=vss}
T {bit cascode} 950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=sw0 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 1090 0 0 {name=l23_D lab=x}
C {lab_pin.sym} 820 1120 0 1 {name=l23_G lab=trim0}
C {lab_pin.sym} 860 1150 0 0 {name=l23_S lab=c0}
C {lab_pin.sym} 860 1120 0 0 {name=l23_B lab=vss}
T {small drop at 0.2 uA} 950 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=nbit1 model=sg13_hv_nmos spiceprefix=X w=4u l=4u ng=4 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l24_D lab=m1}
C {lab_pin.sym} 1240 0 0 1 {name=l24_G lab=ndac}
C {lab_pin.sym} 1280 30 0 0 {name=l24_S lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l24_B lab=vss}
T {0.08 step} 1370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=cbit1 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=4 m=1}
C {lab_pin.sym} 1280 130 0 0 {name=l25_D lab=c1}
C {lab_pin.sym} 1240 160 0 1 {name=l25_G lab=ncas}
C {lab_pin.sym} 1280 190 0 0 {name=l25_S lab=m1}
C {lab_pin.sym} 1280 160 0 0 {name=l25_B lab=vss}
T {bit cascode} 1370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=sw1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 290 0 0 {name=l26_D lab=x}
C {lab_pin.sym} 1240 320 0 1 {name=l26_G lab=trim1}
C {lab_pin.sym} 1280 350 0 0 {name=l26_S lab=c1}
C {lab_pin.sym} 1280 320 0 0 {name=l26_B lab=vss}
T {small drop at 0.4 uA} 1370 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=nbit2 model=sg13_hv_nmos spiceprefix=X w=8u l=4u ng=8 m=1}
C {lab_pin.sym} 1280 450 0 0 {name=l27_D lab=m2}
C {lab_pin.sym} 1240 480 0 1 {name=l27_G lab=ndac}
C {lab_pin.sym} 1280 510 0 0 {name=l27_S lab=vss}
C {lab_pin.sym} 1280 480 0 0 {name=l27_B lab=vss}
T {0.16 step} 1370 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=cbit2 model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=8 m=1}
C {lab_pin.sym} 1280 610 0 0 {name=l28_D lab=c2}
C {lab_pin.sym} 1240 640 0 1 {name=l28_G lab=ncas}
C {lab_pin.sym} 1280 670 0 0 {name=l28_S lab=m2}
C {lab_pin.sym} 1280 640 0 0 {name=l28_B lab=vss}
T {bit cascode} 1370 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=sw2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=l29_D lab=x}
C {lab_pin.sym} 1240 800 0 1 {name=l29_G lab=trim2}
C {lab_pin.sym} 1280 830 0 0 {name=l29_S lab=c2}
C {lab_pin.sym} 1280 800 0 0 {name=l29_B lab=vss}
T {small drop at 0.9 uA} 1370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=nbit3 model=sg13_hv_nmos spiceprefix=X w=16u l=4u ng=16 m=1}
C {lab_pin.sym} 1280 930 0 0 {name=l30_D lab=m3}
C {lab_pin.sym} 1240 960 0 1 {name=l30_G lab=ndac}
C {lab_pin.sym} 1280 990 0 0 {name=l30_S lab=vss}
C {lab_pin.sym} 1280 960 0 0 {name=l30_B lab=vss}
T {0.32 step} 1370 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1120 0 0 {name=cbit3 model=sg13_hv_nmos spiceprefix=X w=16u l=1u ng=16 m=1}
C {lab_pin.sym} 1280 1090 0 0 {name=l31_D lab=c3}
C {lab_pin.sym} 1240 1120 0 1 {name=l31_G lab=ncas}
C {lab_pin.sym} 1280 1150 0 0 {name=l31_S lab=m3}
C {lab_pin.sym} 1280 1120 0 0 {name=l31_B lab=vss}
T {bit cascode} 1370 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=sw3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l32_D lab=x}
C {lab_pin.sym} 1660 0 0 1 {name=l32_G lab=trim3}
C {lab_pin.sym} 1700 30 0 0 {name=l32_S lab=c3}
C {lab_pin.sym} 1700 0 0 0 {name=l32_B lab=vss}
T {small drop at 1.7 uA} 1790 -10 0 0 0.2 0.2 {}
C {ota_resistor.sym} 1680 160 0 0 {name=Xrep}
C {lab_pin.sym} 1600 100 0 1 {name=l33_inp lab=inp}
C {lab_pin.sym} 1600 140 0 1 {name=l33_inn lab=inn}
C {lab_pin.sym} 1600 180 0 1 {name=l33_out lab=x}
C {lab_pin.sym} 1600 220 0 1 {name=l33_vtail lab=vtail}
C {lab_pin.sym} 1760 100 0 0 {name=l33_vcasn lab=vcasn}
C {lab_pin.sym} 1760 140 0 0 {name=l33_vcasp lab=vcasp}
C {lab_pin.sym} 1760 180 0 0 {name=l33_vdd lab=vdd}
C {lab_pin.sym} 1760 220 0 0 {name=l33_vss lab=vss}
T {exact copy of the g1 OTA} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=ea1 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 1700 350 0 0 {name=l34_D lab=ead}
C {lab_pin.sym} 1660 320 0 1 {name=l34_G lab=vref}
C {lab_pin.sym} 1700 290 0 0 {name=l34_S lab=eas}
C {lab_pin.sym} 1700 320 0 0 {name=l34_B lab=vdd}
T {gm near 80 uS} 1790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 480 0 0 {name=ea2 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 1700 510 0 0 {name=l35_D lab=vtail}
C {lab_pin.sym} 1660 480 0 1 {name=l35_G lab=x}
C {lab_pin.sym} 1700 450 0 0 {name=l35_S lab=eas}
C {lab_pin.sym} 1700 480 0 0 {name=l35_B lab=vdd}
T {gm near 80 uS} 1790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=en1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 1700 610 0 0 {name=l36_D lab=ead}
C {lab_pin.sym} 1660 640 0 1 {name=l36_G lab=ead}
C {lab_pin.sym} 1700 670 0 0 {name=l36_S lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l36_B lab=vss}
T {mirror load} 1790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=en2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l37_D lab=vtail}
C {lab_pin.sym} 1660 800 0 1 {name=l37_G lab=ead}
C {lab_pin.sym} 1700 830 0 0 {name=l37_S lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l37_B lab=vss}
T {mirror load} 1790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 960 0 0 {name=rz model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 1680 930 0 0 {name=l38_P lab=vtail}
C {lab_pin.sym} 1680 990 0 0 {name=l38_M lab=cz}
T {cancels the right-half-plane zero} 1790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1120 0 0 {name=cl1 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
C {lab_pin.sym} 1680 1090 0 0 {name=l39_c0 lab=x}
C {lab_pin.sym} 1680 1150 0 0 {name=l39_c1 lab=cz}
T {loop capacitor, 36 pF in all} 1790 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=cl2 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l40_c0 lab=x}
C {lab_pin.sym} 2100 30 0 0 {name=l40_c1 lab=cz}
T {loop capacitor} 2210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 160 0 0 {name=cl3 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l41_c0 lab=x}
C {lab_pin.sym} 2100 190 0 0 {name=l41_c1 lab=cz}
T {loop capacitor} 2210 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 320 0 0 {name=cl4 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l42_c0 lab=x}
C {lab_pin.sym} 2100 350 0 0 {name=l42_c1 lab=cz}
T {loop capacitor} 2210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 480 0 0 {name=ct1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 2100 450 0 0 {name=l43_c0 lab=vtail}
C {lab_pin.sym} 2100 510 0 0 {name=l43_c1 lab=vss}
T {filters vtail noise at 1 MHz} 2210 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 640 0 0 {name=ct2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 2100 610 0 0 {name=l44_c0 lab=vtail}
C {lab_pin.sym} 2100 670 0 0 {name=l44_c1 lab=vss}
T {filters vtail noise at 1 MHz} 2210 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=mc model=sg13_hv_nmos spiceprefix=X w=0.35u l=2.7u ng=1 m=1}
C {lab_pin.sym} 2120 770 0 0 {name=l45_D lab=vdd}
C {lab_pin.sym} 2080 800 0 1 {name=l45_G lab=vref}
C {lab_pin.sym} 2120 830 0 0 {name=l45_S lab=sc}
C {lab_pin.sym} 2120 800 0 0 {name=l45_B lab=vss}
T {one finger of the replica input} 2210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=tc model=sg13_hv_nmos spiceprefix=X w=5.6u l=2u ng=1 m=1}
C {lab_pin.sym} 2120 930 0 0 {name=l46_D lab=sc}
C {lab_pin.sym} 2080 960 0 1 {name=l46_G lab=vtail}
C {lab_pin.sym} 2120 990 0 0 {name=l46_S lab=vss}
C {lab_pin.sym} 2120 960 0 0 {name=l46_B lab=vss}
T {one finger of the replica tail} 2210 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1120 0 0 {name=det model=sg13_hv_nmos spiceprefix=X w=5u l=2u ng=5 m=1}
C {lab_pin.sym} 2120 1090 0 0 {name=l47_D lab=pd}
C {lab_pin.sym} 2080 1120 0 1 {name=l47_G lab=vtail}
C {lab_pin.sym} 2120 1150 0 0 {name=l47_S lab=sc}
C {lab_pin.sym} 2120 1120 0 0 {name=l47_B lab=vss}
T {under 20 nA at every lock} 2210 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=pd model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 2540 30 0 0 {name=l48_D lab=pd}
C {lab_pin.sym} 2500 0 0 1 {name=l48_G lab=pd}
C {lab_pin.sym} 2540 -30 0 0 {name=l48_S lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l48_B lab=vdd}
T {detector current mirror} 2630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 160 0 0 {name=pm model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 2540 190 0 0 {name=l49_D lab=nd}
C {lab_pin.sym} 2500 160 0 1 {name=l49_G lab=pd}
C {lab_pin.sym} 2540 130 0 0 {name=l49_S lab=vdd}
C {lab_pin.sym} 2540 160 0 0 {name=l49_B lab=vdd}
T {matches Xpd} 2630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 320 0 0 {name=nd model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 2540 290 0 0 {name=l50_D lab=nd}
C {lab_pin.sym} 2500 320 0 1 {name=l50_G lab=nd}
C {lab_pin.sym} 2540 350 0 0 {name=l50_S lab=vss}
C {lab_pin.sym} 2540 320 0 0 {name=l50_B lab=vss}
T {sink mirror} 2630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 480 0 0 {name=sink model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=10 m=1}
C {lab_pin.sym} 2540 450 0 0 {name=l51_D lab=vtail}
C {lab_pin.sym} 2500 480 0 1 {name=l51_G lab=nd}
C {lab_pin.sym} 2540 510 0 0 {name=l51_S lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l51_B lab=vss}
T {takes the 10 uA below 1.15 V} 2630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 640 0 0 {name=xclamp model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 2540 610 0 0 {name=l52_D lab=vdd}
C {lab_pin.sym} 2500 640 0 1 {name=l52_G lab=vxclamp}
C {lab_pin.sym} 2540 670 0 0 {name=l52_S lab=x}
C {lab_pin.sym} 2540 640 0 0 {name=l52_B lab=vss}
T {off by 0.3 V at lock} 2630 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 800 0 0 {name=ma model=sg13_hv_nmos spiceprefix=X w=1.05u l=2.7u ng=3 m=1}
C {lab_pin.sym} 2540 770 0 0 {name=l53_D lab=vcasp}
C {lab_pin.sym} 2500 800 0 1 {name=l53_G lab=vref}
C {lab_pin.sym} 2540 830 0 0 {name=l53_S lab=sa}
C {lab_pin.sym} 2540 800 0 0 {name=l53_B lab=vss}
T {three replica input fingers} 2630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 960 0 0 {name=ta model=sg13_hv_nmos spiceprefix=X w=16.8u l=2u ng=3 m=1}
C {lab_pin.sym} 2540 930 0 0 {name=l54_D lab=sa}
C {lab_pin.sym} 2500 960 0 1 {name=l54_G lab=vtail}
C {lab_pin.sym} 2540 990 0 0 {name=l54_S lab=vss}
C {lab_pin.sym} 2540 960 0 0 {name=l54_B lab=vss}
T {three replica tail fingers at their Vds} 2630 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1120 0 0 {name=ra model=rppd spiceprefix=X body=vss w=0.73u l=16u b=0 m=1}
C {lab_pin.sym} 2520 1090 0 0 {name=l55_P lab=vdd}
C {lab_pin.sym} 2520 1150 0 0 {name=l55_M lab=ra}
T {part of the load drop} 2630 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 0 0 0 {name=da model=sg13_hv_pmos spiceprefix=X w=3u l=4u ng=1 m=1}
C {lab_pin.sym} 2960 30 0 0 {name=l56_D lab=vcasp}
C {lab_pin.sym} 2920 0 0 1 {name=l56_G lab=vcasp}
C {lab_pin.sym} 2960 -30 0 0 {name=l56_S lab=ra}
C {lab_pin.sym} 2960 0 0 0 {name=l56_B lab=vdd}
T {extra Vsg for saturation margin} 3050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 160 0 0 {name=mb model=sg13_hv_nmos spiceprefix=X w=1.05u l=2.7u ng=3 m=1}
C {lab_pin.sym} 2960 130 0 0 {name=l57_D lab=pn}
C {lab_pin.sym} 2920 160 0 1 {name=l57_G lab=vref}
C {lab_pin.sym} 2960 190 0 0 {name=l57_S lab=sb}
C {lab_pin.sym} 2960 160 0 0 {name=l57_B lab=vss}
T {three replica input fingers, as Xma} 3050 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 320 0 0 {name=tb model=sg13_hv_nmos spiceprefix=X w=16.8u l=2u ng=3 m=1}
C {lab_pin.sym} 2960 290 0 0 {name=l58_D lab=sb}
C {lab_pin.sym} 2920 320 0 1 {name=l58_G lab=vtail}
C {lab_pin.sym} 2960 350 0 0 {name=l58_S lab=vss}
C {lab_pin.sym} 2960 320 0 0 {name=l58_B lab=vss}
T {three replica tail fingers, as Xta} 3050 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 480 0 0 {name=pn model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
C {lab_pin.sym} 2960 510 0 0 {name=l59_D lab=pn}
C {lab_pin.sym} 2920 480 0 1 {name=l59_G lab=pn}
C {lab_pin.sym} 2960 450 0 0 {name=l59_S lab=vdd}
C {lab_pin.sym} 2960 480 0 0 {name=l59_B lab=vdd}
T {0.25 V overdrive} 3050 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 640 0 0 {name=pb model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
C {lab_pin.sym} 2960 670 0 0 {name=l60_D lab=vcasn}
C {lab_pin.sym} 2920 640 0 1 {name=l60_G lab=pn}
C {lab_pin.sym} 2960 610 0 0 {name=l60_S lab=vdd}
C {lab_pin.sym} 2960 640 0 0 {name=l60_B lab=vdd}
T {copies the branch into the vcasn diode} 3050 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 800 0 0 {name=db model=sg13_hv_nmos spiceprefix=X w=1.35u l=3.5u ng=1 m=1}
C {lab_pin.sym} 2960 770 0 0 {name=l61_D lab=vcasn}
C {lab_pin.sym} 2920 800 0 1 {name=l61_G lab=vcasn}
C {lab_pin.sym} 2960 830 0 0 {name=l61_S lab=qb}
C {lab_pin.sym} 2960 800 0 0 {name=l61_B lab=vss}
T {extra Vgs for saturation margin} 3050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 960 0 0 {name=rq model=rppd spiceprefix=X body=vss w=0.73u l=102u b=0 m=1}
C {lab_pin.sym} 2940 930 0 0 {name=l62_P lab=qb}
C {lab_pin.sym} 2940 990 0 0 {name=l62_M lab=vss}
T {matches the OTA source resistor} 3050 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1120 0 0 {name=rd1 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 2940 1090 0 0 {name=l63_P lab=vdd}
C {lab_pin.sym} 2940 1150 0 0 {name=l63_M lab=d1}
T {unit of 28, about 9 uA} 3050 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=rd2 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 -30 0 0 {name=l64_P lab=d1}
C {lab_pin.sym} 3360 30 0 0 {name=l64_M lab=d2}
T {divider unit} 3470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 160 0 0 {name=rd3 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 130 0 0 {name=l65_P lab=d2}
C {lab_pin.sym} 3360 190 0 0 {name=l65_M lab=d3}
T {divider unit} 3470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 320 0 0 {name=rd4 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 290 0 0 {name=l66_P lab=d3}
C {lab_pin.sym} 3360 350 0 0 {name=l66_M lab=d4}
T {divider unit} 3470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 480 0 0 {name=rd5 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 450 0 0 {name=l67_P lab=d4}
C {lab_pin.sym} 3360 510 0 0 {name=l67_M lab=d5}
T {divider unit} 3470 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 640 0 0 {name=rd6 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 610 0 0 {name=l68_P lab=d5}
C {lab_pin.sym} 3360 670 0 0 {name=l68_M lab=d6}
T {divider unit} 3470 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 800 0 0 {name=rd7 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 770 0 0 {name=l69_P lab=d6}
C {lab_pin.sym} 3360 830 0 0 {name=l69_M lab=vxclamp}
T {unit, x clamp gate at 21 of 28} 3470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 960 0 0 {name=rd8 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 930 0 0 {name=l70_P lab=vxclamp}
C {lab_pin.sym} 3360 990 0 0 {name=l70_M lab=d8}
T {divider unit} 3470 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 1120 0 0 {name=rd9 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3360 1090 0 0 {name=l71_P lab=d8}
C {lab_pin.sym} 3360 1150 0 0 {name=l71_M lab=d9}
T {divider unit} 3470 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 0 0 0 {name=rd10 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 -30 0 0 {name=l72_P lab=d9}
C {lab_pin.sym} 3780 30 0 0 {name=l72_M lab=d10}
T {divider unit} 3890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 160 0 0 {name=rd11 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 130 0 0 {name=l73_P lab=d10}
C {lab_pin.sym} 3780 190 0 0 {name=l73_M lab=d11}
T {divider unit} 3890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 320 0 0 {name=rd12 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 290 0 0 {name=l74_P lab=d11}
C {lab_pin.sym} 3780 350 0 0 {name=l74_M lab=vref}
T {unit, vref at 16 of 28} 3890 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 480 0 0 {name=rd13 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 450 0 0 {name=l75_P lab=vref}
C {lab_pin.sym} 3780 510 0 0 {name=l75_M lab=d13}
T {divider unit} 3890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 640 0 0 {name=rd14 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 610 0 0 {name=l76_P lab=d13}
C {lab_pin.sym} 3780 670 0 0 {name=l76_M lab=d14}
T {divider unit} 3890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 800 0 0 {name=rd15 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 770 0 0 {name=l77_P lab=d14}
C {lab_pin.sym} 3780 830 0 0 {name=l77_M lab=d15}
T {divider unit} 3890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 960 0 0 {name=rd16 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 930 0 0 {name=l78_P lab=d15}
C {lab_pin.sym} 3780 990 0 0 {name=l78_M lab=d16}
T {divider unit} 3890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 1120 0 0 {name=rd17 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 3780 1090 0 0 {name=l79_P lab=d16}
C {lab_pin.sym} 3780 1150 0 0 {name=l79_M lab=d17}
T {divider unit} 3890 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=rd18 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 -30 0 0 {name=l80_P lab=d17}
C {lab_pin.sym} 4200 30 0 0 {name=l80_M lab=d18}
T {divider unit} 4310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 160 0 0 {name=rd19 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 130 0 0 {name=l81_P lab=d18}
C {lab_pin.sym} 4200 190 0 0 {name=l81_M lab=d19}
T {divider unit} 4310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 320 0 0 {name=rd20 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 290 0 0 {name=l82_P lab=d19}
C {lab_pin.sym} 4200 350 0 0 {name=l82_M lab=d20}
T {divider unit} 4310 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 480 0 0 {name=rd21 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 450 0 0 {name=l83_P lab=d20}
C {lab_pin.sym} 4200 510 0 0 {name=l83_M lab=d21}
T {divider unit} 4310 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 640 0 0 {name=rd22 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 610 0 0 {name=l84_P lab=d21}
C {lab_pin.sym} 4200 670 0 0 {name=l84_M lab=d22}
T {divider unit} 4310 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 800 0 0 {name=rd23 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 770 0 0 {name=l85_P lab=d22}
C {lab_pin.sym} 4200 830 0 0 {name=l85_M lab=d23}
T {divider unit} 4310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 960 0 0 {name=rd24 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 930 0 0 {name=l86_P lab=d23}
C {lab_pin.sym} 4200 990 0 0 {name=l86_M lab=d24}
T {divider unit} 4310 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 1120 0 0 {name=rd25 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4200 1090 0 0 {name=l87_P lab=d24}
C {lab_pin.sym} 4200 1150 0 0 {name=l87_M lab=d25}
T {divider unit} 4310 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 0 0 0 {name=rd26 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4620 -30 0 0 {name=l88_P lab=d25}
C {lab_pin.sym} 4620 30 0 0 {name=l88_M lab=d26}
T {divider unit} 4730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 160 0 0 {name=rd27 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4620 130 0 0 {name=l89_P lab=d26}
C {lab_pin.sym} 4620 190 0 0 {name=l89_M lab=d27}
T {divider unit} 4730 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 320 0 0 {name=rd28 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1}
C {lab_pin.sym} 4620 290 0 0 {name=l90_P lab=d27}
C {lab_pin.sym} 4620 350 0 0 {name=l90_M lab=vss}
T {divider unit} 4730 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4620 480 0 0 {name=cr1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 4620 450 0 0 {name=l91_c0 lab=vref}
C {lab_pin.sym} 4620 510 0 0 {name=l91_c1 lab=vss}
T {vref noise below 5 nV at 1 MHz} 4730 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4620 640 0 0 {name=cr2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 4620 610 0 0 {name=l92_c0 lab=vref}
C {lab_pin.sym} 4620 670 0 0 {name=l92_c1 lab=vss}
T {vref noise filter} 4730 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4620 800 0 0 {name=cr3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 4620 770 0 0 {name=l93_c0 lab=vref}
C {lab_pin.sym} 4620 830 0 0 {name=l93_c1 lab=vss}
T {vref noise filter} 4730 790 0 0 0.2 0.2 {}
