v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_gyrator: g2 and g3 of the filter, 26 fingers (hand-drawn)} -300 -760 0 0 0.5 0.5 {}
T {NMOS bodies are on vss and PMOS bodies on vdd, through hidden labels on every B pin.
R is the kit's rppd formula at the drawn w and l.} -300 -710 0 0 0.25 0.25 {}

N -300 -600 20 -600 {}
N 20 -600 640 -600 {}
N 20 -600 20 -570 {}
N 640 -600 640 -570 {}
N -300 300 20 300 {}
N 20 300 640 300 {}

N 20 -510 20 -470 {}
N 20 -410 20 -350 {}
N 20 -290 20 -230 {}
N 20 -260 -80 -260 {}
N -80 -260 -80 -440 {}
N -80 -440 -20 -440 {}
N 20 -170 20 -110 {}
N -300 -80 -20 -80 {}
N 20 -50 20 0 {}
N 20 0 20 60 {}
N 20 0 200 0 {}
N 20 120 20 300 {}

N 200 60 200 90 {}
N 200 90 440 90 {}
N 440 90 440 60 {}
N 440 0 640 0 {}

N 640 -510 640 -470 {}
N 640 -410 640 -350 {}
N 640 -380 1000 -380 {}
N 1000 -380 1000 -350 {}
N 640 -290 640 -230 {}
N 640 -260 940 -260 {}
N 640 -170 640 -110 {}
N 640 -50 640 0 {}
N 640 0 640 60 {}
N 640 120 640 300 {}

C {iopin.sym} -300 -80 0 1 {name=p0 lab=inp}
C {iopin.sym} -300 380 0 1 {name=p1 lab=inn}
C {iopin.sym} 940 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -300 420 0 1 {name=p3 lab=vtail}
C {iopin.sym} -300 460 0 1 {name=p4 lab=vcasn}
C {iopin.sym} -300 500 0 1 {name=p5 lab=vcasp}
C {iopin.sym} -300 -600 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p7 lab=vss}

C {sg13g2_pr/rppd.sym} 20 -540 0 0 {name=RP1 model=rppd spiceprefix=X body=vss w=3.12u l=12u b=0 m=1 value=1.02k}
T {0.15 V at tt, gm R near 1} 130 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=P1 model=sg13_hv_pmos spiceprefix=X w=53.3u l=0.6u ng=26 m=1}
C {lab_pin.sym} 20 -440 0 1 {name=b1 lab=vdd hide_texts=true}
T {0.25 V Vdsat at ss, 85 C; short for the mirror pole} 110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=PC1 model=sg13_hv_pmos spiceprefix=X w=208u l=0.4u ng=26 m=1}
C {lab_pin.sym} 20 -320 0 1 {name=b2 lab=vdd hide_texts=true}
C {lab_pin.sym} -20 -320 0 0 {name=g1 lab=vcasp}
T {wide for 0.2 V Vdsat, the output's swing room} 110 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MC1 model=sg13_hv_nmos spiceprefix=X w=208u l=1.4u ng=26 m=1}
C {lab_pin.sym} 20 -200 0 1 {name=b3 lab=vss hide_texts=true}
C {lab_pin.sym} -20 -200 0 0 {name=g2 lab=vcasn}
T {holds d1 off M1: A_i times its gain sets the supply rejection, hence 1.4 um;
narrow, because d1 follows vdd and its capacitance is copied to out} 110 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=9.1u l=2.85u ng=26 m=1}
C {lab_pin.sym} 20 -80 0 1 {name=b4 lab=vss hide_texts=true}
T {long for 0.5 V Vdsat: the overdrive sets HD3 at ff, -40 C} 110 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=T1 model=sg13_hv_nmos spiceprefix=X w=698.9u l=2u ng=26 m=1}
C {lab_pin.sym} 20 90 0 1 {name=b5 lab=vss hide_texts=true}
C {lab_pin.sym} -20 90 0 0 {name=g3 lab=vtail}
T {26.9 um a finger for 0.18 V Vdsat at ss, 85 C} 110 150 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -490 0 0 {name=n1 lab=sp1}
C {lab_wire.sym} 20 -380 0 0 {name=n2 lab=cp1}
C {lab_wire.sym} 20 -260 0 0 {name=n3 lab=d1}
C {lab_wire.sym} 20 -140 0 0 {name=n4 lab=dm1}
C {lab_wire.sym} 110 0 0 0 {name=n5 lab=s1}

C {sg13g2_pr/sg13_hv_nmos.sym} 180 30 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=33.8u l=1.42u ng=26 m=1}
C {lab_pin.sym} 200 30 0 1 {name=b6 lab=vss hide_texts=true}
C {lab_pin.sym} 160 30 0 0 {name=g4 lab=inp}
T {K = 0.13, trims Gm to 7.9 uS a finger} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 30 2 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=33.8u l=1.42u ng=26 m=1}
C {lab_pin.sym} 440 30 0 1 {name=b7 lab=vss hide_texts=true}
C {lab_pin.sym} 480 30 0 1 {name=g5 lab=inn}
T {matches XM3} 430 118 0 1 0.2 0.2 {}
C {lab_wire.sym} 320 90 0 0 {name=n6 lab=mid}
C {lab_wire.sym} 540 0 0 0 {name=n7 lab=s2}

C {sg13g2_pr/rppd.sym} 640 -540 0 1 {name=RP1o model=rppd spiceprefix=X body=vss w=3.12u l=12u b=0 m=1 value=1.02k}
T {matches XRP1} 720 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -440 0 1 {name=P1o model=sg13_hv_pmos spiceprefix=X w=53.3u l=0.6u ng=26 m=1}
C {lab_pin.sym} 640 -440 0 1 {name=b8 lab=vdd hide_texts=true}
C {lab_pin.sym} 680 -440 0 1 {name=g6 lab=d1}
T {1:1 copy of M1's current onto out} 720 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -320 0 1 {name=PC1o model=sg13_hv_pmos spiceprefix=X w=208u l=0.4u ng=26 m=1}
C {lab_pin.sym} 640 -320 0 1 {name=b9 lab=vdd hide_texts=true}
C {lab_pin.sym} 680 -320 0 1 {name=g7 lab=vcasp}
T {matches XPC1} 720 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -320 0 0 {name=Cx model=cap_cmim spiceprefix=X w=12.5u l=13u m=1}
C {lab_pin.sym} 1000 -290 0 1 {name=c1 lab=vss}
T {about 250 fF: takes from cp1o what d1's capacitance
draws from P1 when vdd moves, so out sees neither} 720 -428 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -200 0 1 {name=MC2 model=sg13_hv_nmos spiceprefix=X w=208u l=1.4u ng=26 m=1}
C {lab_pin.sym} 640 -200 0 1 {name=b10 lab=vss hide_texts=true}
C {lab_pin.sym} 680 -200 0 1 {name=g8 lab=vcasn}
T {matches XMC1: M1 and M2 at one Vds, so vcasn's noise cancels} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -80 0 1 {name=M2 model=sg13_hv_nmos spiceprefix=X w=9.1u l=2.85u ng=26 m=1}
C {lab_pin.sym} 640 -80 0 1 {name=b11 lab=vss hide_texts=true}
C {lab_pin.sym} 680 -80 0 1 {name=g9 lab=inn}
T {matches XM1} 770 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 90 0 1 {name=T2 model=sg13_hv_nmos spiceprefix=X w=698.9u l=2u ng=26 m=1}
C {lab_pin.sym} 640 90 0 1 {name=b12 lab=vss hide_texts=true}
C {lab_pin.sym} 680 90 0 1 {name=g10 lab=vtail}
T {matches XT1} 770 80 0 0 0.2 0.2 {}
C {lab_wire.sym} 640 -490 0 1 {name=n8 lab=sp1o}
C {lab_wire.sym} 640 -380 0 1 {name=n9 lab=cp1o}
C {lab_wire.sym} 640 -140 0 1 {name=n10 lab=dm2}
