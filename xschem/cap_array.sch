v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array: typed out by xschem/draw.py from xschem/cap_array.cir; edit the table, not this file} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=bp}
C {iopin.sym} -300 40 0 1 {name=p1 lab=lp}
C {iopin.sym} -300 80 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1_00 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_c0 lab=bp}
C {lab_pin.sym} 0 30 0 0 {name=l0_c1 lab=vss}
T {31 um square, 1.45 pF unit} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1_01 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 130 0 0 {name=l1_c0 lab=bp}
C {lab_pin.sym} 0 190 0 0 {name=l1_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1_02 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 290 0 0 {name=l2_c0 lab=bp}
C {lab_pin.sym} 0 350 0 0 {name=l2_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1_03 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 450 0 0 {name=l3_c0 lab=bp}
C {lab_pin.sym} 0 510 0 0 {name=l3_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C1_04 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 610 0 0 {name=l4_c0 lab=bp}
C {lab_pin.sym} 0 670 0 0 {name=l4_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1_05 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 770 0 0 {name=l5_c0 lab=bp}
C {lab_pin.sym} 0 830 0 0 {name=l5_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1_06 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 930 0 0 {name=l6_c0 lab=bp}
C {lab_pin.sym} 0 990 0 0 {name=l6_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C1_07 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l7_c0 lab=bp}
C {lab_pin.sym} 0 1150 0 0 {name=l7_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C1_08 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l8_c0 lab=bp}
C {lab_pin.sym} 420 30 0 0 {name=l8_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 160 0 0 {name=C1_09 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 130 0 0 {name=l9_c0 lab=bp}
C {lab_pin.sym} 420 190 0 0 {name=l9_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C1_10 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 290 0 0 {name=l10_c0 lab=bp}
C {lab_pin.sym} 420 350 0 0 {name=l10_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 480 0 0 {name=C1_11 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 450 0 0 {name=l11_c0 lab=bp}
C {lab_pin.sym} 420 510 0 0 {name=l11_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 640 0 0 {name=C1_12 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 610 0 0 {name=l12_c0 lab=bp}
C {lab_pin.sym} 420 670 0 0 {name=l12_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=C1_13 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 770 0 0 {name=l13_c0 lab=bp}
C {lab_pin.sym} 420 830 0 0 {name=l13_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 960 0 0 {name=C1_14 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 930 0 0 {name=l14_c0 lab=bp}
C {lab_pin.sym} 420 990 0 0 {name=l14_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=C1_15 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 420 1090 0 0 {name=l15_c0 lab=bp}
C {lab_pin.sym} 420 1150 0 0 {name=l15_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1_16 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l16_c0 lab=bp}
C {lab_pin.sym} 840 30 0 0 {name=l16_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 160 0 0 {name=C1_17 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 130 0 0 {name=l17_c0 lab=bp}
C {lab_pin.sym} 840 190 0 0 {name=l17_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=C1_18 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 290 0 0 {name=l18_c0 lab=bp}
C {lab_pin.sym} 840 350 0 0 {name=l18_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=C1_19 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 450 0 0 {name=l19_c0 lab=bp}
C {lab_pin.sym} 840 510 0 0 {name=l19_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=C2_00 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 610 0 0 {name=l20_c0 lab=lpc}
C {lab_pin.sym} 840 670 0 0 {name=l20_c1 lab=vss}
T {31 um square, 1.45 pF unit} 950 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 800 0 0 {name=C2_01 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 770 0 0 {name=l21_c0 lab=lpc}
C {lab_pin.sym} 840 830 0 0 {name=l21_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 960 0 0 {name=C2_02 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 930 0 0 {name=l22_c0 lab=lpc}
C {lab_pin.sym} 840 990 0 0 {name=l22_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1120 0 0 {name=C2_03 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 840 1090 0 0 {name=l23_c0 lab=lpc}
C {lab_pin.sym} 840 1150 0 0 {name=l23_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C2_04 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l24_c0 lab=lpc}
C {lab_pin.sym} 1260 30 0 0 {name=l24_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 160 0 0 {name=C2_05 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 130 0 0 {name=l25_c0 lab=lpc}
C {lab_pin.sym} 1260 190 0 0 {name=l25_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=C2_06 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 290 0 0 {name=l26_c0 lab=lpc}
C {lab_pin.sym} 1260 350 0 0 {name=l26_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 480 0 0 {name=C2_07 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 450 0 0 {name=l27_c0 lab=lpc}
C {lab_pin.sym} 1260 510 0 0 {name=l27_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 640 0 0 {name=C2_08 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 610 0 0 {name=l28_c0 lab=lpc}
C {lab_pin.sym} 1260 670 0 0 {name=l28_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 800 0 0 {name=C2_09 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l29_c0 lab=lpc}
C {lab_pin.sym} 1260 830 0 0 {name=l29_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C2_10 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 930 0 0 {name=l30_c0 lab=lpc}
C {lab_pin.sym} 1260 990 0 0 {name=l30_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1120 0 0 {name=C2_11 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1260 1090 0 0 {name=l31_c0 lab=lpc}
C {lab_pin.sym} 1260 1150 0 0 {name=l31_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C2_12 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l32_c0 lab=lpc}
C {lab_pin.sym} 1680 30 0 0 {name=l32_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 160 0 0 {name=C2_13 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 130 0 0 {name=l33_c0 lab=lpc}
C {lab_pin.sym} 1680 190 0 0 {name=l33_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C2_14 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 290 0 0 {name=l34_c0 lab=lpc}
C {lab_pin.sym} 1680 350 0 0 {name=l34_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 480 0 0 {name=C2_15 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l35_c0 lab=lpc}
C {lab_pin.sym} 1680 510 0 0 {name=l35_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=C2_16 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 610 0 0 {name=l36_c0 lab=lpc}
C {lab_pin.sym} 1680 670 0 0 {name=l36_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=C2_17 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l37_c0 lab=lpc}
C {lab_pin.sym} 1680 830 0 0 {name=l37_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 960 0 0 {name=C2_18 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 930 0 0 {name=l38_c0 lab=lpc}
C {lab_pin.sym} 1680 990 0 0 {name=l38_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1120 0 0 {name=C2_19 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 1680 1090 0 0 {name=l39_c0 lab=lpc}
C {lab_pin.sym} 1680 1150 0 0 {name=l39_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2_20 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l40_c0 lab=lpc}
C {lab_pin.sym} 2100 30 0 0 {name=l40_c1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 160 0 0 {name=C2_21 model=cap_cmim spiceprefix=X w=31u l=31u m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l41_c0 lab=lpc}
C {lab_pin.sym} 2100 190 0 0 {name=l41_c1 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=Rc model=rppd spiceprefix=X body=vss w=45u l=10u b=0 m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l42_P lab=lp}
C {lab_pin.sym} 2100 350 0 0 {name=l42_M lab=lpc}
T {59 Ohm of phase lead for the drawn gyrator} 2210 310 0 0 0.2 0.2 {}
