v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_replica: Gm replica of bias_trim, 10 fingers of the ota_resistor cell (hand-drawn)} -300 -640 0 0 0.5 0.5 {}
T {NMOS bodies are on vss and PMOS bodies on vdd, through hidden labels on every B pin.
R is the kit's rppd formula at the drawn w and l.} -300 -590 0 0 0.25 0.25 {}
T {Input, triode, tail and cascode devices keep the ota_resistor finger, because any change of their length
moves the replica's Gm against the filter OTAs over the corners. The PMOS and NMOS mirrors and their rppd
are 3 times wider and 3 times longer per finger for matching, with the same ratios and drops.
RP is 0.8 of the filter OTAs' value per finger current. V_R = 200 mV splits the two sides by about 25 %;
the lower RP keeps the PMOS of the heavier side saturated, and no lower, so that the lighter side's
cascodes keep their room too.} 20 320 0 0 0.25 0.25 {}

N -300 -500 20 -500 {}
N 20 -500 640 -500 {}
N 640 -500 920 -500 {}
N 920 -500 1320 -500 {}
N 20 -500 20 -470 {}
N 640 -500 640 -470 {}
N 920 -500 920 -470 {}
N 1320 -500 1320 -470 {}
N -300 240 20 240 {}
N 20 240 640 240 {}
N 640 240 920 240 {}
N 920 240 1320 240 {}

N 20 -410 20 -370 {}
N 20 -310 20 -250 {}
N 20 -190 20 -150 {}
N 20 -150 20 -90 {}
N 20 -150 -80 -150 {}
N -80 -150 -80 -340 {}
N -80 -340 -20 -340 {}
N -300 -60 -20 -60 {}
N 20 -30 20 0 {}
N 20 0 20 110 {}
N 20 0 200 0 {}
N 20 170 20 240 {}

N 200 60 200 90 {}
N 200 90 440 90 {}
N 440 90 440 60 {}
N 440 0 640 0 {}

N 640 -410 640 -370 {}
N 640 -310 640 -250 {}
N 640 -190 640 -150 {}
N 640 -150 640 -90 {}
N 640 -150 740 -150 {}
N 740 -150 740 -340 {}
N 680 -340 740 -340 {}
N 740 -340 880 -340 {}
N 640 -30 640 0 {}
N 640 0 640 110 {}
N 640 170 640 240 {}

N 920 -410 920 -370 {}
N 920 -310 920 -250 {}
N 920 -190 920 -150 {}
N 920 -150 920 -90 {}
N 920 -150 1040 -150 {}
N 1040 -150 1040 60 {}
N 960 60 1040 60 {}
N 1040 60 1280 60 {}
N 920 -30 920 30 {}
N 920 90 920 140 {}
N 920 200 920 240 {}

N 1320 -410 1320 -370 {}
N 1320 -310 1320 -250 {}
N 1320 -190 1320 -150 {}
N 1320 -150 1320 -90 {}
N 1320 -150 1440 -150 {}
N 1320 -30 1320 30 {}
N 1320 90 1320 140 {}
N 1320 200 1320 240 {}

C {iopin.sym} -300 -60 0 1 {name=p0 lab=inp}
C {iopin.sym} -300 320 0 1 {name=p1 lab=inn}
C {iopin.sym} 1440 -150 0 0 {name=p2 lab=out}
C {iopin.sym} -300 360 0 1 {name=p3 lab=vtail}
C {iopin.sym} -300 400 0 1 {name=p4 lab=vcasn}
C {iopin.sym} -300 440 0 1 {name=p5 lab=vcasp}
C {iopin.sym} -300 -500 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 1 {name=p7 lab=vss}

C {sg13g2_pr/rppd.sym} 20 -440 0 0 {name=RP1 model=rppd spiceprefix=X body=vss w=3.6u l=77u b=0 m=1 value=5.57k}
T {0.8 of the OTAs' RP per finger current} 130 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=P1 model=sg13_hv_pmos spiceprefix=X w=47.4u l=1.8u ng=10 m=1}
C {lab_pin.sym} 20 -340 0 1 {name=b1 lab=vdd hide_texts=true}
T {3 x wider and longer for matching} 110 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=PC1 model=sg13_hv_pmos spiceprefix=X w=16.2u l=0.4u ng=10 m=1}
C {lab_pin.sym} 20 -220 0 1 {name=b2 lab=vdd hide_texts=true}
C {lab_pin.sym} -20 -220 0 0 {name=g1 lab=vcasp}
T {ota_resistor finger} 110 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=3.5u l=2.7u ng=10 m=1}
C {lab_pin.sym} 20 -60 0 1 {name=b3 lab=vss hide_texts=true}
T {ota_resistor finger: Gm tracks the OTAs} 110 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=T1 model=sg13_hv_nmos spiceprefix=X w=56u l=2u ng=10 m=1}
C {lab_pin.sym} 20 140 0 1 {name=b4 lab=vss hide_texts=true}
C {lab_pin.sym} -20 140 0 0 {name=g2 lab=vtail}
T {ota_resistor finger} 110 130 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -390 0 0 {name=n1 lab=sp1}
C {lab_wire.sym} 20 -280 0 0 {name=n2 lab=cp1}
C {lab_wire.sym} 20 -110 0 0 {name=n3 lab=d1}
C {lab_wire.sym} 110 0 0 0 {name=n4 lab=s1}

C {sg13g2_pr/sg13_hv_nmos.sym} 180 30 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=13u l=1.35u ng=10 m=1}
C {lab_pin.sym} 200 30 0 1 {name=b5 lab=vss hide_texts=true}
C {lab_pin.sym} 160 30 0 0 {name=g3 lab=inp}
T {ota_resistor finger, K = 0.13} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 30 2 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=13u l=1.35u ng=10 m=1}
C {lab_pin.sym} 440 30 0 1 {name=b6 lab=vss hide_texts=true}
C {lab_pin.sym} 480 30 0 1 {name=g4 lab=inn}
T {matches XM3} 430 118 0 1 0.2 0.2 {}
C {lab_wire.sym} 320 90 0 0 {name=n5 lab=mid}
C {lab_wire.sym} 540 0 0 0 {name=n6 lab=s2}

C {sg13g2_pr/rppd.sym} 640 -440 0 1 {name=RP2 model=rppd spiceprefix=X body=vss w=3.6u l=77u b=0 m=1 value=5.57k}
T {matches XRP1} 540 -450 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -340 0 1 {name=P2 model=sg13_hv_pmos spiceprefix=X w=47.4u l=1.8u ng=10 m=1}
C {lab_pin.sym} 640 -340 0 1 {name=b7 lab=vdd hide_texts=true}
T {matches XP1} 560 -350 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -220 0 1 {name=PC2 model=sg13_hv_pmos spiceprefix=X w=16.2u l=0.4u ng=10 m=1}
C {lab_pin.sym} 640 -220 0 1 {name=b8 lab=vdd hide_texts=true}
C {lab_pin.sym} 680 -220 0 1 {name=g5 lab=vcasp}
T {matches XPC1} 560 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -60 0 1 {name=M2 model=sg13_hv_nmos spiceprefix=X w=3.5u l=2.7u ng=10 m=1}
C {lab_pin.sym} 640 -60 0 1 {name=b9 lab=vss hide_texts=true}
C {lab_pin.sym} 680 -60 0 1 {name=g6 lab=inn}
T {matches XM1} 560 -70 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 140 0 1 {name=T2 model=sg13_hv_nmos spiceprefix=X w=56u l=2u ng=10 m=1}
C {lab_pin.sym} 640 140 0 1 {name=b10 lab=vss hide_texts=true}
C {lab_pin.sym} 680 140 0 1 {name=g7 lab=vtail}
T {matches XT1} 560 130 0 1 0.2 0.2 {}
C {lab_wire.sym} 640 -390 0 1 {name=n7 lab=sp2}
C {lab_wire.sym} 640 -280 0 1 {name=n8 lab=cp2}
C {lab_wire.sym} 640 -110 0 1 {name=n9 lab=d2}

C {sg13g2_pr/rppd.sym} 920 -440 0 0 {name=RP2o model=rppd spiceprefix=X body=vss w=3.6u l=77u b=0 m=1 value=5.57k}
T {matches XRP1} 1030 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 0 {name=P2o model=sg13_hv_pmos spiceprefix=X w=47.4u l=1.8u ng=10 m=1}
C {lab_pin.sym} 920 -340 0 1 {name=b11 lab=vdd hide_texts=true}
T {1:1 copy to the turnaround} 1010 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -220 0 0 {name=PC2o model=sg13_hv_pmos spiceprefix=X w=16.2u l=0.4u ng=10 m=1}
C {lab_pin.sym} 920 -220 0 1 {name=b12 lab=vdd hide_texts=true}
C {lab_pin.sym} 880 -220 0 0 {name=g8 lab=vcasp}
T {matches XPC1o} 1010 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -60 0 1 {name=NC model=sg13_hv_nmos spiceprefix=X w=6.1u l=0.45u ng=10 m=1}
C {lab_pin.sym} 920 -60 0 1 {name=b13 lab=vss hide_texts=true}
C {lab_pin.sym} 960 -60 0 1 {name=g9 lab=vcasn}
T {ota_resistor finger} 1055 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 60 0 1 {name=N model=sg13_hv_nmos spiceprefix=X w=22.2u l=2.7u ng=10 m=1}
C {lab_pin.sym} 920 60 0 1 {name=b14 lab=vss hide_texts=true}
T {3 x wider and longer for matching} 1055 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 170 0 0 {name=RN model=rppd spiceprefix=X body=vss w=3.6u l=153u b=0 m=1 value=11.1k}
T {3 x wider and longer, same drop} 1030 160 0 0 0.2 0.2 {}
C {lab_wire.sym} 920 -390 0 0 {name=n10 lab=sp2o}
C {lab_wire.sym} 920 -280 0 0 {name=n11 lab=cp2o}
C {lab_wire.sym} 920 -120 0 0 {name=n12 lab=dn}
C {lab_wire.sym} 920 0 0 0 {name=n13 lab=cn}
C {lab_wire.sym} 920 115 0 0 {name=n14 lab=sn}

C {sg13g2_pr/rppd.sym} 1320 -440 0 0 {name=RP1o model=rppd spiceprefix=X body=vss w=3.6u l=77u b=0 m=1 value=5.57k}
T {matches XRP1} 1430 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -340 0 0 {name=P1o model=sg13_hv_pmos spiceprefix=X w=47.4u l=1.8u ng=10 m=1}
C {lab_pin.sym} 1320 -340 0 1 {name=b15 lab=vdd hide_texts=true}
C {lab_pin.sym} 1280 -340 0 0 {name=g10 lab=d1}
T {1:1 copy to out} 1410 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -220 0 0 {name=PC1o model=sg13_hv_pmos spiceprefix=X w=16.2u l=0.4u ng=10 m=1}
C {lab_pin.sym} 1320 -220 0 1 {name=b16 lab=vdd hide_texts=true}
C {lab_pin.sym} 1280 -220 0 0 {name=g11 lab=vcasp}
T {output resistance} 1410 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 0 {name=NCo model=sg13_hv_nmos spiceprefix=X w=6.1u l=0.45u ng=10 m=1}
C {lab_pin.sym} 1320 -60 0 1 {name=b17 lab=vss hide_texts=true}
C {lab_pin.sym} 1280 -60 0 0 {name=g12 lab=vcasn}
T {output resistance} 1410 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=No model=sg13_hv_nmos spiceprefix=X w=22.2u l=2.7u ng=10 m=1}
C {lab_pin.sym} 1320 60 0 1 {name=b18 lab=vss hide_texts=true}
T {1:1 sink at out} 1410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 170 0 0 {name=RNo model=rppd spiceprefix=X body=vss w=3.6u l=153u b=0 m=1 value=11.1k}
T {matches XRN} 1430 160 0 0 0.2 0.2 {}
C {lab_wire.sym} 1320 -390 0 0 {name=n15 lab=sp1o}
C {lab_wire.sym} 1320 -280 0 0 {name=n16 lab=cp1o}
C {lab_wire.sym} 1320 0 0 0 {name=n17 lab=cno}
C {lab_wire.sym} 1320 115 0 0 {name=n18 lab=sno}
