v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_gyrator: typed out by xschem/draw.py from xschem/ota_gyrator.cir; edit the table, not this file} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=inp}
C {iopin.sym} -300 40 0 1 {name=p1 lab=inn}
C {iopin.sym} -300 80 0 1 {name=p2 lab=out}
C {iopin.sym} -300 120 0 1 {name=p3 lab=vtail}
C {iopin.sym} -300 160 0 1 {name=p4 lab=vcasn}
C {iopin.sym} -300 200 0 1 {name=p5 lab=vcasp}
C {iopin.sym} -300 240 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=8.75u l=2.7u ng=25 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=d1}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=vss}
T {long for 0.47 V Vdsat, sets the linear range} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=8.75u l=2.7u ng=25 m=1}
C {lab_pin.sym} 20 130 0 0 {name=l1_D lab=d2}
C {lab_pin.sym} -20 160 0 1 {name=l1_G lab=inn}
C {lab_pin.sym} 20 190 0 0 {name=l1_S lab=s2}
C {lab_pin.sym} 20 160 0 0 {name=l1_B lab=vss}
T {matches XM1} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=32.5u l=1.35u ng=25 m=1}
C {lab_pin.sym} 20 290 0 0 {name=l2_D lab=s1}
C {lab_pin.sym} -20 320 0 1 {name=l2_G lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l2_S lab=mid}
C {lab_pin.sym} 20 320 0 0 {name=l2_B lab=vss}
T {K = 0.13, trims Gm to 8.2 uS a finger} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=32.5u l=1.35u ng=25 m=1}
C {lab_pin.sym} 20 450 0 0 {name=l3_D lab=mid}
C {lab_pin.sym} -20 480 0 1 {name=l3_G lab=inn}
C {lab_pin.sym} 20 510 0 0 {name=l3_S lab=s2}
C {lab_pin.sym} 20 480 0 0 {name=l3_B lab=vss}
T {matches XM3} 110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=T1 model=sg13_hv_nmos spiceprefix=X w=140u l=2u ng=25 m=1}
C {lab_pin.sym} 20 610 0 0 {name=l4_D lab=s1}
C {lab_pin.sym} -20 640 0 1 {name=l4_G lab=vtail}
C {lab_pin.sym} 20 670 0 0 {name=l4_S lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l4_B lab=vss}
T {3.1 uA a finger, 0.17 V Vdsat for headroom} 110 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=T2 model=sg13_hv_nmos spiceprefix=X w=140u l=2u ng=25 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l5_D lab=s2}
C {lab_pin.sym} -20 800 0 1 {name=l5_G lab=vtail}
C {lab_pin.sym} 20 830 0 0 {name=l5_S lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l5_B lab=vss}
T {matches XT1} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RP1 model=rppd spiceprefix=X body=vss w=3u l=32u b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l6_P lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l6_M lab=sp1}
T {0.21 V drop, gm R near 2 for noise} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=P1 model=sg13_hv_pmos spiceprefix=X w=39.5u l=0.6u ng=25 m=1}
C {lab_pin.sym} 20 1150 0 0 {name=l7_D lab=cp1}
C {lab_pin.sym} -20 1120 0 1 {name=l7_G lab=d1}
C {lab_pin.sym} 20 1090 0 0 {name=l7_S lab=sp1}
C {lab_pin.sym} 20 1120 0 0 {name=l7_B lab=vdd}
T {0.21 V Vdsat, short for phase} 110 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=PC1 model=sg13_hv_pmos spiceprefix=X w=40.5u l=0.4u ng=25 m=1}
C {lab_pin.sym} 440 30 0 0 {name=l8_D lab=d1}
C {lab_pin.sym} 400 0 0 1 {name=l8_G lab=vcasp}
C {lab_pin.sym} 440 -30 0 0 {name=l8_S lab=cp1}
C {lab_pin.sym} 440 0 0 0 {name=l8_B lab=vdd}
T {equal Vds in the mirror} 530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=RP1o model=rppd spiceprefix=X body=vss w=3u l=32u b=0 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l9_P lab=vdd}
C {lab_pin.sym} 420 190 0 0 {name=l9_M lab=sp1o}
T {matches XRP1} 530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=P1o model=sg13_hv_pmos spiceprefix=X w=39.5u l=0.6u ng=25 m=1}
C {lab_pin.sym} 440 350 0 0 {name=l10_D lab=cp1o}
C {lab_pin.sym} 400 320 0 1 {name=l10_G lab=d1}
C {lab_pin.sym} 440 290 0 0 {name=l10_S lab=sp1o}
C {lab_pin.sym} 440 320 0 0 {name=l10_B lab=vdd}
T {1:1 copy to out} 530 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=PC1o model=sg13_hv_pmos spiceprefix=X w=40.5u l=0.4u ng=25 m=1}
C {lab_pin.sym} 440 510 0 0 {name=l11_D lab=out}
C {lab_pin.sym} 400 480 0 1 {name=l11_G lab=vcasp}
C {lab_pin.sym} 440 450 0 0 {name=l11_S lab=cp1o}
C {lab_pin.sym} 440 480 0 0 {name=l11_B lab=vdd}
T {output resistance} 530 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=RP2 model=rppd spiceprefix=X body=vss w=3u l=32u b=0 m=1}
C {lab_pin.sym} 420 610 0 0 {name=l12_P lab=vdd}
C {lab_pin.sym} 420 670 0 0 {name=l12_M lab=sp2}
T {matches XRP1} 530 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=P2 model=sg13_hv_pmos spiceprefix=X w=39.5u l=0.6u ng=25 m=1}
C {lab_pin.sym} 440 830 0 0 {name=l13_D lab=cp2}
C {lab_pin.sym} 400 800 0 1 {name=l13_G lab=d2}
C {lab_pin.sym} 440 770 0 0 {name=l13_S lab=sp2}
C {lab_pin.sym} 440 800 0 0 {name=l13_B lab=vdd}
T {matches XP1} 530 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=PC2 model=sg13_hv_pmos spiceprefix=X w=40.5u l=0.4u ng=25 m=1}
C {lab_pin.sym} 440 990 0 0 {name=l14_D lab=d2}
C {lab_pin.sym} 400 960 0 1 {name=l14_G lab=vcasp}
C {lab_pin.sym} 440 930 0 0 {name=l14_S lab=cp2}
C {lab_pin.sym} 440 960 0 0 {name=l14_B lab=vdd}
T {matches XPC1} 530 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1120 0 0 {name=RP2o model=rppd spiceprefix=X body=vss w=3u l=32u b=0 m=1}
C {lab_pin.sym} 420 1090 0 0 {name=l15_P lab=vdd}
C {lab_pin.sym} 420 1150 0 0 {name=l15_M lab=sp2o}
T {matches XRP1} 530 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=P2o model=sg13_hv_pmos spiceprefix=X w=39.5u l=0.6u ng=25 m=1}
C {lab_pin.sym} 860 30 0 0 {name=l16_D lab=cp2o}
C {lab_pin.sym} 820 0 0 1 {name=l16_G lab=d2}
C {lab_pin.sym} 860 -30 0 0 {name=l16_S lab=sp2o}
C {lab_pin.sym} 860 0 0 0 {name=l16_B lab=vdd}
T {1:1 copy to turnaround} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=PC2o model=sg13_hv_pmos spiceprefix=X w=40.5u l=0.4u ng=25 m=1}
C {lab_pin.sym} 860 190 0 0 {name=l17_D lab=dn}
C {lab_pin.sym} 820 160 0 1 {name=l17_G lab=vcasp}
C {lab_pin.sym} 860 130 0 0 {name=l17_S lab=cp2o}
C {lab_pin.sym} 860 160 0 0 {name=l17_B lab=vdd}
T {matches XPC1o} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=NC model=sg13_hv_nmos spiceprefix=X w=15.25u l=0.45u ng=25 m=1}
C {lab_pin.sym} 860 290 0 0 {name=l18_D lab=dn}
C {lab_pin.sym} 820 320 0 1 {name=l18_G lab=vcasn}
C {lab_pin.sym} 860 350 0 0 {name=l18_S lab=cn}
C {lab_pin.sym} 860 320 0 0 {name=l18_B lab=vss}
T {0.18 V Vdsat cascode} 950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=N model=sg13_hv_nmos spiceprefix=X w=18.5u l=0.9u ng=25 m=1}
C {lab_pin.sym} 860 450 0 0 {name=l19_D lab=cn}
C {lab_pin.sym} 820 480 0 1 {name=l19_G lab=dn}
C {lab_pin.sym} 860 510 0 0 {name=l19_S lab=sn}
C {lab_pin.sym} 860 480 0 0 {name=l19_B lab=vss}
T {0.9 um against flicker, phase still small} 950 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=RN model=rppd spiceprefix=X body=vss w=3u l=51u b=0 m=1}
C {lab_pin.sym} 840 610 0 0 {name=l20_P lab=sn}
C {lab_pin.sym} 840 670 0 0 {name=l20_M lab=vss}
T {0.34 V drop, degeneration for noise} 950 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=NCo model=sg13_hv_nmos spiceprefix=X w=15.25u l=0.45u ng=25 m=1}
C {lab_pin.sym} 860 770 0 0 {name=l21_D lab=out}
C {lab_pin.sym} 820 800 0 1 {name=l21_G lab=vcasn}
C {lab_pin.sym} 860 830 0 0 {name=l21_S lab=cno}
C {lab_pin.sym} 860 800 0 0 {name=l21_B lab=vss}
T {output resistance} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=No model=sg13_hv_nmos spiceprefix=X w=18.5u l=0.9u ng=25 m=1}
C {lab_pin.sym} 860 930 0 0 {name=l22_D lab=cno}
C {lab_pin.sym} 820 960 0 1 {name=l22_G lab=dn}
C {lab_pin.sym} 860 990 0 0 {name=l22_S lab=sno}
C {lab_pin.sym} 860 960 0 0 {name=l22_B lab=vss}
T {1:1 sink at out} 950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1120 0 0 {name=RNo model=rppd spiceprefix=X body=vss w=3u l=51u b=0 m=1}
C {lab_pin.sym} 840 1090 0 0 {name=l23_P lab=sno}
C {lab_pin.sym} 840 1150 0 0 {name=l23_M lab=vss}
T {matches XRN} 950 1110 0 0 0.2 0.2 {}
