v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_trim: Gm lock on a 10-finger replica, trim DAC, filtered vref and cascode biases (hand-drawn)} -300 -900 0 0 0.5 0.5 {}
T {Groups from left to right: reference mirror, R_REF and the replica, DAC, followers and error amplifier with the loop capacitor,
x clamp, vcasp and vcasn branches, the 28-unit divider, the three-section vref filter and its precharge. NMOS bodies are on vss
and PMOS bodies on vdd, through hidden labels on every B pin. R is the kit's rppd formula at the drawn w and l.} -300 -850 0 0 0.25 0.25 {}

N -300 -600 -200 -600 {}
N -200 -600 20 -600 {}
N 20 -600 560 -600 {}
N 560 -600 1000 -600 {}
N 1000 -600 2620 -600 {}
N 2620 -600 3020 -600 {}
N 3020 -600 3700 -600 {}
N 3700 -600 6640 -600 {}
N 6640 -600 7200 -600 {}
N 7200 -600 7700 -600 {}
N 7700 -600 8020 -600 {}
N 8020 -600 8800 -600 {}
N 8800 -600 14500 -600 {}
N 14500 -600 14900 -600 {}
N -300 300 20 300 {}
N 20 300 560 300 {}
N 560 300 1000 300 {}
N 1000 300 1300 300 {}
N 1300 300 1540 300 {}
N 1540 300 1780 300 {}
N 1780 300 2020 300 {}
N 2020 300 2260 300 {}
N 2260 300 2620 300 {}
N 2620 300 3020 300 {}
N 3020 300 3600 300 {}
N 3600 300 3800 300 {}
N 3800 300 4220 300 {}
N 4220 300 4620 300 {}
N 4620 300 5020 300 {}
N 5020 300 5420 300 {}
N 5420 300 7200 300 {}
N 7200 300 7400 300 {}
N 7400 300 7800 300 {}
N 7800 300 7950 300 {}
N 7950 300 9550 300 {}
N 9550 300 9950 300 {}
N 9950 300 10350 300 {}
N 10350 300 10750 300 {}
N 10750 300 11250 300 {}
N 11250 300 11650 300 {}
N 11650 300 12050 300 {}
N 12050 300 12450 300 {}
N 12450 300 13000 300 {}
N 13000 300 13400 300 {}
N 13400 300 13800 300 {}
N 13800 300 14200 300 {}

C {iopin.sym} -300 -600 0 1 {name=p0 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p1 lab=vss}
C {iopin.sym} -300 -450 0 1 {name=p2 lab=iref}
C {iopin.sym} -300 380 0 1 {name=p3 lab=trim0}
C {iopin.sym} -300 420 0 1 {name=p4 lab=trim1}
C {iopin.sym} -300 460 0 1 {name=p5 lab=trim2}
C {iopin.sym} -300 500 0 1 {name=p6 lab=trim3}
C {iopin.sym} -300 540 0 1 {name=p7 lab=vref}
C {iopin.sym} -300 580 0 1 {name=p8 lab=vtail}
C {iopin.sym} -300 620 0 1 {name=p9 lab=vcasn}
C {iopin.sym} -300 660 0 1 {name=p10 lab=vcasp}

T {reference mirror} -40 -690 0 0 0.3 0.3 {}
T {R_REF, 200 mV, centre tap to vdiv} 110 -690 0 0 0.3 0.3 {}
T {replica} 720 -690 0 0 0.3 0.3 {}
T {DAC} 960 -690 0 0 0.3 0.3 {}
T {followers} 2560 -690 0 0 0.3 0.3 {}
T {error amplifier, loop capacitor and nulling resistor} 3520 -690 0 0 0.3 0.3 {}
T {x clamp} 6580 -690 0 0 0.3 0.3 {}
T {vcasp} 7120 -690 0 0 0.3 0.3 {}
T {vcasn} 7660 -690 0 0 0.3 0.3 {}
T {divider, vdiv at 17/28 of vdd} 8760 -690 0 0 0.3 0.3 {}
T {vref filter} 9910 -690 0 0 0.3 0.3 {}
T {precharge} 14390 -690 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=pref model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 -520 0 1 {name=b_pref lab=vdd hide_texts=true}
T {10 uA at about 1 V Vsg} 90 -530 0 0 0.2 0.2 {}
N 20 -600 20 -550 {}
N 20 -490 20 -450 {}
N 20 -450 -60 -450 {}
N -60 -450 -60 -520 {}
N -60 -520 -20 -520 {}
N -60 -450 -200 -450 {}
N -200 -450 -300 -450 {}
N -200 -490 -200 -450 {}
N -200 -550 -200 -600 {}
C {sg13g2_pr/cap_cmim.sym} -200 -520 2 0 {name=cpg model=cap_cmim spiceprefix=X w=40u l=40u m=1}
T {mirror gates held to vdd, 2.4 pF} -185 -545 0 0 0.2 0.2 {}

N 220 -380 120 -380 {}
N 120 -380 120 -350 {}
N 120 -290 120 -260 {}
N 220 -380 220 -360 {}
C {sg13g2_pr/cap_cmim.sym} 120 -320 0 0 {name=ctap model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {lab_pin.sym} 120 -260 0 0 {name=l_vss_120_-260 lab=vss}
C {lab_wire.sym} 400 -380 0 0 {name=n_tap lab=tap}
T {shunts mirror noise at the tap} 135 -250 0 0 0.2 0.2 {}
T {unit of the 208 kOhm tap resistor, 8 in all} 320 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -330 0 0 {name=rcm1 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 -300 220 -280 {}
C {lab_pin.sym} 220 -290 0 0 {name=l_cm1_220_-290 lab=cm1}
C {sg13g2_pr/rppd.sym} 220 -250 0 0 {name=rcm2 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 -220 220 -200 {}
C {lab_pin.sym} 220 -210 0 0 {name=l_cm2_220_-210 lab=cm2}
C {sg13g2_pr/rppd.sym} 220 -170 0 0 {name=rcm3 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 -140 220 -120 {}
C {lab_pin.sym} 220 -130 0 0 {name=l_cm3_220_-130 lab=cm3}
C {sg13g2_pr/rppd.sym} 220 -90 0 0 {name=rcm4 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 -60 220 -40 {}
C {lab_pin.sym} 220 -50 0 0 {name=l_cm4_220_-50 lab=cm4}
C {sg13g2_pr/rppd.sym} 220 -10 0 0 {name=rcm5 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 20 220 40 {}
C {lab_pin.sym} 220 30 0 0 {name=l_cm5_220_30 lab=cm5}
C {sg13g2_pr/rppd.sym} 220 70 0 0 {name=rcm6 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 100 220 120 {}
C {lab_pin.sym} 220 110 0 0 {name=l_cm6_220_110 lab=cm6}
C {sg13g2_pr/rppd.sym} 220 150 0 0 {name=rcm7 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 220 180 220 200 {}
C {lab_pin.sym} 220 190 0 0 {name=l_cm7_220_190 lab=cm7}
C {sg13g2_pr/rppd.sym} 220 230 0 0 {name=rcm8 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
C {lab_pin.sym} 220 260 0 0 {name=l_vdiv_220_260 lab=vdiv}
T {The centre tap reaches the divider node vdiv through 208 kOhm and has its own capacitor.
This keeps the source and sink noise and their DC mismatch off vdiv and vref.} 120 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 540 -520 0 0 {name=psrc model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 560 -520 0 1 {name=b_psrc lab=vdd hide_texts=true}
C {lab_pin.sym} 520 -520 0 0 {name=g_psrc lab=iref}
T {I_REF into R_REF} 630 -530 0 0 0.2 0.2 {}
N 560 -600 560 -550 {}
N 560 -490 560 -475 {}
N 560 -475 560 -460 {}
N 560 -475 720 -475 {}
N 660 -435 720 -435 {}
N 560 -10 560 90 {}
N 560 150 560 300 {}
C {sg13g2_pr/rppd.sym} 560 -430 0 0 {name=rref1 model=rppd spiceprefix=X body=vss w=4u l=133u b=0 m=1 value=8.65k}
T {rppd, 85 % of each half} 575 -445 0 0 0.2 0.2 {}
C {lab_wire.sym} 560 -400 0 1 {name=n_rt1 lab=rt1}
C {sg13g2_pr/rhigh.sym} 560 -370 0 0 {name=rhi1 model=rhigh spiceprefix=X body=vss w=8u l=9.15u b=0 m=1 value=1.58k}
T {rhigh, 15 %: its -2300 ppm/K cancels the drift of f0 with temperature} 575 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 -310 0 0 {name=rhi2 model=rhigh spiceprefix=X body=vss w=8u l=9.15u b=0 m=1 value=1.58k}
C {lab_wire.sym} 560 -280 0 1 {name=n_rt2 lab=rt2}
C {sg13g2_pr/rppd.sym} 560 -250 0 0 {name=rref2 model=rppd spiceprefix=X body=vss w=4u l=133u b=0 m=1 value=8.65k}
T {205 mV at 10 uA across 20.5 kOhm: one replica finger per 2.6 gyrator fingers} 575 -265 0 0 0.2 0.2 {}
N 560 -220 560 -200 {}
N 560 -200 560 -70 {}
N 560 -200 660 -200 {}
N 660 -200 660 -435 {}
N 560 -340 480 -340 {}
N 480 -340 480 -380 {}
N 480 -380 220 -380 {}
C {lab_wire.sym} 560 -470 0 1 {name=n_inp lab=inp}
C {lab_wire.sym} 560 -160 0 1 {name=n_inn lab=inn}
C {lab_wire.sym} 560 40 0 1 {name=n_msink lab=msink}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=csink model=sg13_hv_nmos spiceprefix=X w=31u l=1u ng=31 m=1}
C {lab_pin.sym} 560 -40 0 1 {name=b_csink lab=vss hide_texts=true}
C {lab_pin.sym} 520 -40 0 0 {name=g_csink lab=ncas}
T {sink cascode} 630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 120 0 0 {name=nsink model=sg13_hv_nmos spiceprefix=X w=31u l=4u ng=31 m=1}
C {lab_pin.sym} 560 120 0 1 {name=b_nsink lab=vss hide_texts=true}
C {lab_pin.sym} 520 120 0 0 {name=g_nsink lab=ndac}
T {returns I_REF from R_REF} 630 110 0 0 0.2 0.2 {}
C {ota_replica.sym} 800 -415 0 0 {name=Xrep}
C {lab_pin.sym} 720 -395 0 0 {name=l_x_720_-395 lab=x}
C {lab_pin.sym} 720 -355 0 0 {name=l_vtail_720_-355 lab=vtail}
C {lab_pin.sym} 880 -475 0 1 {name=l_vcasn_880_-475 lab=vcasn}
C {lab_pin.sym} 880 -435 0 1 {name=l_vcasp_880_-435 lab=vcasp}
C {lab_pin.sym} 880 -395 0 1 {name=l_vdd_880_-395 lab=vdd}
C {lab_pin.sym} 880 -355 0 1 {name=l_vss_880_-355 lab=vss}
T {10 fingers, 3 x larger mirrors} 740 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 980 -520 0 0 {name=pfeed model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 1000 -520 0 1 {name=b_pfeed lab=vdd hide_texts=true}
C {lab_pin.sym} 960 -520 0 0 {name=g_pfeed lab=iref}
T {I_REF into the DAC diode} 1070 -530 0 0 0.2 0.2 {}
N 1000 -600 1000 -550 {}
N 1000 -490 1000 -120 {}
N 1000 -120 1000 -70 {}
N 1000 -120 940 -120 {}
N 940 -120 940 -40 {}
N 940 -40 960 -40 {}
N 1000 -10 1000 40 {}
N 1000 40 1000 90 {}
N 1000 40 940 40 {}
N 940 40 940 120 {}
N 940 120 960 120 {}
N 1000 150 1000 300 {}
C {lab_wire.sym} 1000 -300 0 1 {name=n_ncas lab=ncas}
C {lab_wire.sym} 1000 65 0 1 {name=n_ndac lab=ndac}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -40 0 0 {name=ndc model=sg13_hv_nmos spiceprefix=X w=31u l=1u ng=31 m=1}
C {lab_pin.sym} 1000 -40 0 1 {name=b_ndc lab=vss hide_texts=true}
T {cascode gate reference} 1070 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 120 0 0 {name=ndac model=sg13_hv_nmos spiceprefix=X w=31u l=4u ng=31 m=1}
C {lab_pin.sym} 1000 120 0 1 {name=b_ndac lab=vss hide_texts=true}
T {40 units carry I_REF, k = 50/40} 1070 110 0 0 0.2 0.2 {}
N 1300 -260 1540 -260 {}
N 1540 -260 1780 -260 {}
N 1780 -260 2020 -260 {}
N 2020 -260 2260 -260 {}
N 1300 -260 1300 -70 {}
N 1300 -10 1300 90 {}
N 1300 150 1300 300 {}
C {lab_pin.sym} 1300 -260 0 0 {name=l_x_1300_-260 lab=x}
C {lab_wire.sym} 1300 40 0 1 {name=n_mbase lab=mbase}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -40 0 0 {name=cbase model=sg13_hv_nmos spiceprefix=X w=35u l=1u ng=35 m=1}
C {lab_pin.sym} 1300 -40 0 1 {name=b_cbase lab=vss hide_texts=true}
C {lab_pin.sym} 1260 -40 0 0 {name=g_cbase lab=ncas}
T {base cascode} 1370 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 120 0 0 {name=nbase model=sg13_hv_nmos spiceprefix=X w=35u l=4u ng=35 m=1}
C {lab_pin.sym} 1300 120 0 1 {name=b_nbase lab=vss hide_texts=true}
C {lab_pin.sym} 1260 120 0 0 {name=g_nbase lab=ndac}
T {d = 0.70 base} 1370 110 0 0 0.2 0.2 {}
T {Every leg is cascoded, so its bottom device sits at the diode's Vds.
Without it the legs and the R_REF sink run 4 % high and pull vref down.} 1000 340 0 0 0.2 0.2 {}
N 1540 -260 1540 -200 {}
N 1540 -140 1540 -70 {}
N 1540 -10 1540 90 {}
N 1540 150 1540 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -170 0 0 {name=sw0 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1540 -170 0 1 {name=b_sw0 lab=vss hide_texts=true}
C {lab_pin.sym} 1500 -170 0 0 {name=g_sw0 lab=trim0}
T {small drop at 0.5 uA} 1610 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -40 0 0 {name=cbit0 model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=2 m=1}
C {lab_pin.sym} 1540 -40 0 1 {name=b_cbit0 lab=vss hide_texts=true}
C {lab_pin.sym} 1500 -40 0 0 {name=g_cbit0 lab=ncas}
T {bit cascode} 1610 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 120 0 0 {name=nbit0 model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=2 m=1}
C {lab_pin.sym} 1540 120 0 1 {name=b_nbit0 lab=vss hide_texts=true}
C {lab_pin.sym} 1500 120 0 0 {name=g_nbit0 lab=ndac}
T {0.04 step} 1610 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 1540 -105 0 1 {name=n_c0 lab=c0}
C {lab_wire.sym} 1540 40 0 1 {name=n_m0 lab=m0}
N 1780 -260 1780 -200 {}
N 1780 -140 1780 -70 {}
N 1780 -10 1780 90 {}
N 1780 150 1780 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -170 0 0 {name=sw1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1780 -170 0 1 {name=b_sw1 lab=vss hide_texts=true}
C {lab_pin.sym} 1740 -170 0 0 {name=g_sw1 lab=trim1}
T {small drop at 1 uA} 1850 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -40 0 0 {name=cbit1 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=4 m=1}
C {lab_pin.sym} 1780 -40 0 1 {name=b_cbit1 lab=vss hide_texts=true}
C {lab_pin.sym} 1740 -40 0 0 {name=g_cbit1 lab=ncas}
T {bit cascode} 1850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 120 0 0 {name=nbit1 model=sg13_hv_nmos spiceprefix=X w=4u l=4u ng=4 m=1}
C {lab_pin.sym} 1780 120 0 1 {name=b_nbit1 lab=vss hide_texts=true}
C {lab_pin.sym} 1740 120 0 0 {name=g_nbit1 lab=ndac}
T {0.08 step} 1850 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 1780 -105 0 1 {name=n_c1 lab=c1}
C {lab_wire.sym} 1780 40 0 1 {name=n_m1 lab=m1}
N 2020 -260 2020 -200 {}
N 2020 -140 2020 -70 {}
N 2020 -10 2020 90 {}
N 2020 150 2020 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -170 0 0 {name=sw2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2020 -170 0 1 {name=b_sw2 lab=vss hide_texts=true}
C {lab_pin.sym} 1980 -170 0 0 {name=g_sw2 lab=trim2}
T {small drop at 2 uA} 2090 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -40 0 0 {name=cbit2 model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=8 m=1}
C {lab_pin.sym} 2020 -40 0 1 {name=b_cbit2 lab=vss hide_texts=true}
C {lab_pin.sym} 1980 -40 0 0 {name=g_cbit2 lab=ncas}
T {bit cascode} 2090 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 120 0 0 {name=nbit2 model=sg13_hv_nmos spiceprefix=X w=8u l=4u ng=8 m=1}
C {lab_pin.sym} 2020 120 0 1 {name=b_nbit2 lab=vss hide_texts=true}
C {lab_pin.sym} 1980 120 0 0 {name=g_nbit2 lab=ndac}
T {0.16 step} 2090 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2020 -105 0 1 {name=n_c2 lab=c2}
C {lab_wire.sym} 2020 40 0 1 {name=n_m2 lab=m2}
N 2260 -260 2260 -200 {}
N 2260 -140 2260 -70 {}
N 2260 -10 2260 90 {}
N 2260 150 2260 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -170 0 0 {name=sw3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 -170 0 1 {name=b_sw3 lab=vss hide_texts=true}
C {lab_pin.sym} 2220 -170 0 0 {name=g_sw3 lab=trim3}
T {small drop at 4 uA} 2330 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -40 0 0 {name=cbit3 model=sg13_hv_nmos spiceprefix=X w=16u l=1u ng=16 m=1}
C {lab_pin.sym} 2260 -40 0 1 {name=b_cbit3 lab=vss hide_texts=true}
C {lab_pin.sym} 2220 -40 0 0 {name=g_cbit3 lab=ncas}
T {bit cascode} 2330 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 120 0 0 {name=nbit3 model=sg13_hv_nmos spiceprefix=X w=16u l=4u ng=16 m=1}
C {lab_pin.sym} 2260 120 0 1 {name=b_nbit3 lab=vss hide_texts=true}
C {lab_pin.sym} 2220 120 0 0 {name=g_nbit3 lab=ndac}
T {0.32 step} 2330 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2260 -105 0 1 {name=n_c3 lab=c3}
C {lab_wire.sym} 2260 40 0 1 {name=n_m3 lab=m3}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=fr model=sg13_hv_nmos spiceprefix=X w=6u l=4u ng=2 m=1}
C {lab_pin.sym} 2620 -200 0 1 {name=b_fr lab=vss hide_texts=true}
C {lab_pin.sym} 2580 -200 0 0 {name=g_fr lab=vref}
T {shifts vref down by one Vgs} 2690 -210 0 0 0.2 0.2 {}
N 2620 -600 2620 -230 {}
N 2620 -170 2620 90 {}
N 2620 150 2620 300 {}
C {lab_wire.sym} 2620 -40 0 1 {name=n_sr lab=sr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 120 0 0 {name=fs model=sg13_hv_nmos spiceprefix=X w=6u l=8u ng=6 m=1}
C {lab_pin.sym} 2620 120 0 1 {name=b_fs lab=vss hide_texts=true}
C {lab_pin.sym} 2580 120 0 0 {name=g_fs lab=ndac}
T {matches Xft} 2690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=fx model=sg13_hv_nmos spiceprefix=X w=6u l=4u ng=2 m=1}
C {lab_pin.sym} 3020 -200 0 1 {name=b_fx lab=vss hide_texts=true}
C {lab_pin.sym} 2980 -200 0 0 {name=g_fx lab=x}
T {matches Xfr} 3090 -210 0 0 0.2 0.2 {}
N 3020 -600 3020 -230 {}
N 3020 -170 3020 90 {}
N 3020 150 3020 300 {}
C {lab_wire.sym} 3020 -40 0 1 {name=n_xs lab=xs}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 120 0 0 {name=ft model=sg13_hv_nmos spiceprefix=X w=6u l=8u ng=6 m=1}
C {lab_pin.sym} 3020 120 0 1 {name=b_ft lab=vss hide_texts=true}
C {lab_pin.sym} 2980 120 0 0 {name=g_ft lab=ndac}
T {fixed 0.8 uA: the followers stay in range when vtail is far off} 3090 110 0 0 0.2 0.2 {}
T {The followers move x and vref down by one NMOS Vgs before the PMOS pair, which leaves
the pair's tail room at 3.0 V. The loop capacitor still runs from x to vtail through Xrz.} 2560 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -520 0 0 {name=pea model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 3700 -520 0 1 {name=b_pea lab=vdd hide_texts=true}
C {lab_pin.sym} 3660 -520 0 0 {name=g_pea lab=iref}
T {10 uA error amplifier tail} 3770 -530 0 0 0.2 0.2 {}
N 3700 -600 3700 -550 {}
N 3700 -490 3700 -440 {}
N 3600 -440 3700 -440 {}
N 3700 -440 3800 -440 {}
N 3600 -440 3600 -410 {}
N 3800 -440 3800 -410 {}
N 3600 -350 3600 60 {}
N 3600 60 3600 90 {}
N 3600 60 3700 60 {}
N 3700 60 3700 120 {}
N 3640 120 3700 120 {}
N 3700 120 3760 120 {}
N 3600 150 3600 300 {}
N 3800 150 3800 300 {}
N 3800 -350 3800 -200 {}
N 3800 -200 3800 90 {}
N 3800 -200 3880 -200 {}
N 3880 -200 3960 -200 {}
N 3960 -140 3960 -100 {}
N 3960 -100 4220 -100 {}
N 4220 -100 4620 -100 {}
N 4620 -100 5020 -100 {}
N 5020 -100 5420 -100 {}
N 5420 -100 5820 -100 {}
N 5820 -100 6220 -100 {}
N 4220 -200 4620 -200 {}
N 4620 -200 5020 -200 {}
N 5020 -200 5420 -200 {}
N 5420 -200 5820 -200 {}
N 5820 -200 6220 -200 {}
C {lab_wire.sym} 3650 -440 0 0 {name=n_eas lab=eas}
C {lab_wire.sym} 3600 -100 0 0 {name=n_ead lab=ead}
C {lab_pin.sym} 3880 -200 0 0 {name=l_vtail_280_-200 lab=vtail}
C {lab_wire.sym} 4090 -100 0 0 {name=n_cz lab=cz}
C {lab_pin.sym} 4220 -200 0 0 {name=l_x_620_-200 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -380 0 0 {name=ea1 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 3600 -380 0 1 {name=b_ea1 lab=vdd hide_texts=true}
C {lab_pin.sym} 3560 -380 0 0 {name=g_ea1 lab=sr}
T {gm near 80 uS} 3515 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 -380 0 1 {name=ea2 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 3800 -380 0 1 {name=b_ea2 lab=vdd hide_texts=true}
C {lab_pin.sym} 3840 -380 0 1 {name=g_ea2 lab=xs}
T {matches Xea1} 3875 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 120 0 1 {name=en1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 3600 120 0 1 {name=b_en1 lab=vss hide_texts=true}
T {mirror load} 3530 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 120 0 0 {name=en2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 3800 120 0 1 {name=b_en2 lab=vss hide_texts=true}
T {matches Xen1} 3870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3960 -170 0 0 {name=rz model=rppd spiceprefix=X body=vss w=1u l=250u b=0 m=1 value=64.7k}
T {cancels the right-half-plane zero; its proportional term keeps the lock from relaxing after a far start} 4050 -180 0 0 0.2 0.2 {}
T {loop capacitor, six 75 um units and one 75 by 30 um, 54 pF in all: MIM.g caps a plate at 5625 um2} 4020 -80 0 0 0.2 0.2 {}
T {four units: hold the crossover under 2 MHz with the 65 kOhm Rz, and filter vtail noise} 4240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4220 -130 0 0 {name=cl1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 4220 -160 4220 -200 {}
C {sg13g2_pr/cap_cmim.sym} 4620 -130 0 0 {name=cl2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 4620 -160 4620 -200 {}
C {sg13g2_pr/cap_cmim.sym} 5020 -130 0 0 {name=cl3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 5020 -160 5020 -200 {}
C {sg13g2_pr/cap_cmim.sym} 5420 -130 0 0 {name=cl4 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 5420 -160 5420 -200 {}
C {sg13g2_pr/cap_cmim.sym} 5820 -130 0 0 {name=cl5 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 5820 -160 5820 -200 {}
C {sg13g2_pr/cap_cmim.sym} 6220 -130 0 0 {name=cl6 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 6220 -160 6220 -200 {}
C {sg13g2_pr/cap_cmim.sym} 6420 -130 0 0 {name=cl7 model=cap_cmim spiceprefix=X w=75u l=30u m=1}
N 6420 -160 6420 -200 {}
N 6220 -200 6420 -200 {}
N 6220 -100 6420 -100 {}
C {sg13g2_pr/cap_cmim.sym} 4220 60 0 0 {name=ct1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 4220 30 4220 0 {}
N 4220 90 4220 300 {}
C {lab_pin.sym} 4220 0 0 1 {name=l_vtail_620_0 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 4620 60 0 0 {name=ct2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 4620 30 4620 0 {}
N 4620 90 4620 300 {}
C {lab_pin.sym} 4620 0 0 1 {name=l_vtail_1020_0 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 5020 60 0 0 {name=ct3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 5020 30 5020 0 {}
N 5020 90 5020 300 {}
C {lab_pin.sym} 5020 0 0 1 {name=l_vtail_5020_0 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 5420 60 0 0 {name=ct4 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 5420 30 5420 0 {}
N 5420 90 5420 300 {}
C {lab_pin.sym} 5420 0 0 1 {name=l_vtail_5420_0 lab=vtail}

C {sg13g2_pr/sg13_hv_nmos.sym} 6620 -200 0 0 {name=xclamp model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 6640 -200 0 1 {name=b_xclamp lab=vss hide_texts=true}
C {lab_pin.sym} 6600 -200 0 0 {name=g_xclamp lab=d4}
T {gate at 25/29 vdd: stops x 0.3 to 0.6 V below vref} 6710 -210 0 0 0.2 0.2 {}
N 6640 -600 6640 -230 {}
N 6640 -170 6640 -140 {}
C {lab_pin.sym} 6640 -140 0 1 {name=l_x_6640_-140 lab=x}
T {While the amplifier is saturated, the DAC pulls x low. Xxclamp stops x
0.3 to 0.6 V below vref, so recovery after a fast ramp is quick.} 6580 340 0 0 0.2 0.2 {}

N 7200 -600 7200 -470 {}
N 7200 -410 7200 -370 {}
N 7200 -310 7200 -270 {}
N 7200 -270 7140 -270 {}
N 7140 -270 7140 -340 {}
N 7140 -340 7160 -340 {}
N 7200 -270 7200 -200 {}
N 7200 -200 7200 90 {}
N 7200 150 7200 300 {}
N 7200 -200 7400 -200 {}
N 7400 -200 7400 -170 {}
N 7400 -110 7400 -10 {}
N 7400 50 7400 90 {}
N 7400 150 7400 300 {}
C {sg13g2_pr/rppd.sym} 7200 -440 0 0 {name=ra model=rppd spiceprefix=X body=vss w=0.5u l=13.72u b=0 m=1 value=7.2k}
T {RP of four OTA fingers, 1.1 times: the margin grows with the mirror's drop} 7270 -450 0 0 0.2 0.2 {}
C {lab_wire.sym} 7200 -390 0 1 {name=n_ra lab=ra}
C {lab_wire.sym} 7200 -230 0 1 {name=n_gb lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 7180 -340 0 0 {name=da model=sg13_hv_pmos spiceprefix=X w=8.2u l=0.6u ng=4 m=1}
C {lab_pin.sym} 7200 -340 0 1 {name=b_da lab=vdd hide_texts=true}
T {four P1 fingers at the OTAs' density: gb is their gate line} 7270 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7180 120 0 0 {name=ta model=sg13_hv_nmos spiceprefix=X w=107.5u l=2u ng=4 m=1}
C {lab_pin.sym} 7200 120 0 1 {name=b_ta lab=vss hide_texts=true}
C {lab_pin.sym} 7160 120 0 0 {name=g_ta lab=vtail}
T {four tail fingers} 7270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 -140 0 0 {name=rc model=rppd spiceprefix=X body=vss w=0.5u l=250u b=0 m=1 value=129k}
T {1.3 uA puts vcasp about 0.17 V under gb} 7470 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 7400 -60 0 1 {name=l_vcasp_7400_-60 lab=vcasp}
C {sg13g2_pr/sg13_hv_nmos.sym} 7380 20 0 0 {name=cb0 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=4 m=1}
C {lab_pin.sym} 7400 20 0 1 {name=b_cb0 lab=vss hide_texts=true}
C {lab_pin.sym} 7360 20 0 0 {name=g_cb0 lab=ncas}
T {as a DAC bit cascode} 7470 10 0 0 0.2 0.2 {}
C {lab_wire.sym} 7400 70 0 1 {name=n_mb0 lab=mb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 7380 120 0 0 {name=nb0 model=sg13_hv_nmos spiceprefix=X w=4u l=4u ng=4 m=1}
C {lab_pin.sym} 7400 120 0 1 {name=b_nb0 lab=vss hide_texts=true}
C {lab_pin.sym} 7360 120 0 0 {name=g_nb0 lab=ndac}
T {4 DAC units, 1.3 uA from I_REF} 7470 110 0 0 0.2 0.2 {}
T {vcasp sits a fixed 0.17 V under the gate line of a P1 copy. A PC finger then holds the mirror device
at its Vdsat less about 0.1 V, the difference of the cascode's Vgs and the mirror's Vdsat,
plus that 0.17 V and a tenth of RP's drop.} 7140 340 0 0 0.2 0.2 {}

N 7800 -230 7800 -170 {}
N 7800 -110 7800 -30 {}
N 7800 -60 7950 -60 {}
N 7950 -60 7950 -30 {}
N 7800 30 7800 300 {}
N 7950 30 7950 300 {}
C {lab_pin.sym} 7800 -230 0 0 {name=l_d5_7800_-230 lab=d5}
C {sg13g2_pr/rppd.sym} 7800 -140 0 0 {name=rcn model=rppd spiceprefix=X body=vss w=0.5u l=300u b=0 m=1 value=154k}
T {a 40 kHz pole with the two units} 7870 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 7800 -80 0 1 {name=l_vcasn_7800_-80 lab=vcasn}
C {sg13g2_pr/cap_cmim.sym} 7800 0 0 0 {name=ccn1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {sg13g2_pr/cap_cmim.sym} 7950 0 0 0 {name=ccn2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
T {vcasn is d5, 4/29 of vdd above vref, behind a filter. The OTAs' NMOS cascodes then hold M1 and M2
near 0.3 V above Vdsat at rest, and what vcasn carries reaches M1 and M2 alike and cancels.} 7760 340 0 0 0.2 0.2 {}

N 8800 -600 8800 -570 {}
C {sg13g2_pr/rppd.sym} 8800 -540 0 0 {name=rd1 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -510 8800 -490 {}
C {lab_pin.sym} 8800 -500 0 0 {name=l_d1_0_-500 lab=d1}
C {sg13g2_pr/rppd.sym} 8800 -460 0 0 {name=rd2 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -430 8800 -410 {}
C {lab_pin.sym} 8800 -420 0 0 {name=l_d2_0_-420 lab=d2}
C {sg13g2_pr/rppd.sym} 8800 -380 0 0 {name=rd3 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -350 8800 -330 {}
C {lab_pin.sym} 8800 -340 0 0 {name=l_d3_0_-340 lab=d3}
C {sg13g2_pr/rppd.sym} 8800 -300 0 0 {name=rd4 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -270 8800 -250 {}
C {lab_pin.sym} 8800 -260 0 0 {name=l_d4_0_-260 lab=d4}
C {sg13g2_pr/rppd.sym} 8800 -220 0 0 {name=rd5 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -190 8800 -170 {}
C {lab_pin.sym} 8800 -180 0 0 {name=l_d5_0_-180 lab=d5}
C {sg13g2_pr/rppd.sym} 8800 -140 0 0 {name=rd6 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -110 8800 -90 {}
C {lab_pin.sym} 8800 -100 0 0 {name=l_d6_0_-100 lab=d6}
C {sg13g2_pr/rppd.sym} 8800 -60 0 0 {name=rd7 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 8800 -30 8800 0 {}
N 8800 0 8925 0 {}
N 8925 0 8925 -590 {}
N 8925 -590 9050 -590 {}
N 9050 -590 9050 -570 {}
C {lab_pin.sym} 8800 0 0 0 {name=l_d7_0_0 lab=d7}
C {sg13g2_pr/rppd.sym} 9050 -540 0 0 {name=rd8 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -510 9050 -490 {}
C {lab_pin.sym} 9050 -500 0 0 {name=l_d8_250_-500 lab=d8}
C {sg13g2_pr/rppd.sym} 9050 -460 0 0 {name=rd9 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -430 9050 -410 {}
C {lab_pin.sym} 9050 -420 0 0 {name=l_vdiv_250_-420 lab=vdiv}
C {sg13g2_pr/rppd.sym} 9050 -380 0 0 {name=rd10 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -350 9050 -330 {}
C {lab_pin.sym} 9050 -340 0 0 {name=l_d10_250_-340 lab=d10}
C {sg13g2_pr/rppd.sym} 9050 -300 0 0 {name=rd11 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -270 9050 -250 {}
C {lab_pin.sym} 9050 -260 0 0 {name=l_d11_250_-260 lab=d11}
C {sg13g2_pr/rppd.sym} 9050 -220 0 0 {name=rd12 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -190 9050 -170 {}
C {lab_pin.sym} 9050 -180 0 0 {name=l_d12_250_-180 lab=d12}
C {sg13g2_pr/rppd.sym} 9050 -140 0 0 {name=rd13 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -110 9050 -90 {}
C {lab_pin.sym} 9050 -100 0 0 {name=l_d13_250_-100 lab=d13}
C {sg13g2_pr/rppd.sym} 9050 -60 0 0 {name=rd14 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9050 -30 9050 0 {}
N 9050 0 9175 0 {}
N 9175 0 9175 -590 {}
N 9175 -590 9300 -590 {}
N 9300 -590 9300 -570 {}
C {lab_pin.sym} 9050 0 0 0 {name=l_d14_250_0 lab=d14}
C {sg13g2_pr/rppd.sym} 9300 -540 0 0 {name=rd15 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -510 9300 -490 {}
C {lab_pin.sym} 9300 -500 0 0 {name=l_d15_500_-500 lab=d15}
C {sg13g2_pr/rppd.sym} 9300 -460 0 0 {name=rd16 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -430 9300 -410 {}
C {lab_pin.sym} 9300 -420 0 0 {name=l_d16_500_-420 lab=d16}
C {sg13g2_pr/rppd.sym} 9300 -380 0 0 {name=rd17 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -350 9300 -330 {}
C {lab_pin.sym} 9300 -340 0 0 {name=l_d17_500_-340 lab=d17}
C {sg13g2_pr/rppd.sym} 9300 -300 0 0 {name=rd18 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -270 9300 -250 {}
C {lab_pin.sym} 9300 -260 0 0 {name=l_d18_500_-260 lab=d18}
C {sg13g2_pr/rppd.sym} 9300 -220 0 0 {name=rd19 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -190 9300 -170 {}
C {lab_pin.sym} 9300 -180 0 0 {name=l_d19_500_-180 lab=d19}
C {sg13g2_pr/rppd.sym} 9300 -140 0 0 {name=rd20 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -110 9300 -90 {}
C {lab_pin.sym} 9300 -100 0 0 {name=l_d20_500_-100 lab=d20}
C {sg13g2_pr/rppd.sym} 9300 -60 0 0 {name=rd21 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9300 -30 9300 0 {}
N 9300 0 9425 0 {}
N 9425 0 9425 -590 {}
N 9425 -590 9550 -590 {}
N 9550 -590 9550 -570 {}
C {lab_pin.sym} 9300 0 0 0 {name=l_d21_500_0 lab=d21}
C {sg13g2_pr/rppd.sym} 9550 -540 0 0 {name=rd22 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -510 9550 -490 {}
C {lab_pin.sym} 9550 -500 0 0 {name=l_d22_750_-500 lab=d22}
C {sg13g2_pr/rppd.sym} 9550 -460 0 0 {name=rd23 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -430 9550 -410 {}
C {lab_pin.sym} 9550 -420 0 0 {name=l_d23_750_-420 lab=d23}
C {sg13g2_pr/rppd.sym} 9550 -380 0 0 {name=rd24 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -350 9550 -330 {}
C {lab_pin.sym} 9550 -340 0 0 {name=l_d24_750_-340 lab=d24}
C {sg13g2_pr/rppd.sym} 9550 -300 0 0 {name=rd25 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -270 9550 -250 {}
C {lab_pin.sym} 9550 -260 0 0 {name=l_d25_750_-260 lab=d25}
C {sg13g2_pr/rppd.sym} 9550 -220 0 0 {name=rd26 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -190 9550 -170 {}
C {lab_pin.sym} 9550 -180 0 0 {name=l_d26_750_-180 lab=d26}
C {sg13g2_pr/rppd.sym} 9550 -140 0 0 {name=rd27 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -110 9550 -90 {}
C {lab_pin.sym} 9550 -100 0 0 {name=l_d27_750_-100 lab=d27}
C {sg13g2_pr/rppd.sym} 9550 -60 0 0 {name=rd28 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 -30 9550 -10 {}
C {lab_pin.sym} 9550 -20 0 0 {name=l_d28_750_-20 lab=d28}
C {sg13g2_pr/rppd.sym} 9550 20 0 0 {name=rd29 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 9550 50 9550 300 {}
T {Xrd1 to Xrd29 are equal units, about 9 uA in all. vdiv sits at 20 of 29 units above vss,
d5 (vcasn) at 24 and d4, the gate of the x clamp and of the precharge, at 25.} 8800 340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 9950 60 0 0 {name=cd1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 9950 30 9950 0 {}
N 9950 90 9950 300 {}
C {lab_pin.sym} 9950 0 0 1 {name=l_vdiv_9950_0 lab=vdiv}
C {sg13g2_pr/cap_cmim.sym} 10350 60 0 0 {name=cd2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 10350 30 10350 0 {}
N 10350 90 10350 300 {}
C {lab_pin.sym} 10350 0 0 1 {name=l_vdiv_10350_0 lab=vdiv}
C {sg13g2_pr/cap_cmim.sym} 10750 60 0 0 {name=cd3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 10750 30 10750 0 {}
N 10750 90 10750 300 {}
C {lab_pin.sym} 10750 0 0 1 {name=l_vdiv_10750_0 lab=vdiv}
T {divider node, three units} 9970 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 10950 -360 0 0 {name=l_vdiv_10950_-360 lab=vdiv}
C {sg13g2_pr/rppd.sym} 10950 -330 0 0 {name=rfa1 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 10950 -300 10950 -280 {}
C {lab_pin.sym} 10950 -290 0 0 {name=l_fa1_10950_-290 lab=fa1}
C {sg13g2_pr/rppd.sym} 10950 -250 0 0 {name=rfa2 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
N 10950 -220 10950 -200 {}
C {lab_pin.sym} 10950 -210 0 0 {name=l_fa2_10950_-210 lab=fa2}
C {sg13g2_pr/rppd.sym} 10950 -170 0 0 {name=rfa3 model=rppd spiceprefix=X body=vss w=0.5u l=50u b=0 m=1 value=25.8k}
C {lab_pin.sym} 10950 -140 0 0 {name=l_vf_10950_-140 lab=vf}
T {three 2.5 us sections: -60 dB of vdd at 1 MHz, settled in 70 us} 11090 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 11250 60 0 0 {name=cf1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 11250 30 11250 0 {}
N 11250 90 11250 300 {}
C {lab_pin.sym} 11250 0 0 1 {name=l_vf_11250_0 lab=vf}
C {sg13g2_pr/cap_cmim.sym} 11650 60 0 0 {name=cf2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 11650 30 11650 0 {}
N 11650 90 11650 300 {}
C {lab_pin.sym} 11650 0 0 1 {name=l_vf_11650_0 lab=vf}
C {sg13g2_pr/cap_cmim.sym} 12050 60 0 0 {name=cf3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 12050 30 12050 0 {}
N 12050 90 12050 300 {}
C {lab_pin.sym} 12050 0 0 1 {name=l_vf_12050_0 lab=vf}
C {sg13g2_pr/cap_cmim.sym} 12450 60 0 0 {name=cf4 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 12450 30 12450 0 {}
N 12450 90 12450 300 {}
C {lab_pin.sym} 12450 0 0 1 {name=l_vf_12450_0 lab=vf}
T {four units} 11270 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 12650 -360 0 0 {name=l_vf_12650_-360 lab=vf}
C {sg13g2_pr/rppd.sym} 12650 -330 0 0 {name=rfb1 model=rppd spiceprefix=X body=vss w=0.5u l=75u b=0 m=1 value=38.7k}
C {lab_pin.sym} 12650 -300 0 0 {name=l_vref_12650_-300 lab=vref}
T {one unit into eight Xcr} 12790 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 13000 60 0 0 {name=cr1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13000 30 13000 0 {}
N 13000 90 13000 300 {}
C {lab_pin.sym} 13000 0 0 1 {name=l_vref_13000_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 13000 -200 0 0 {name=cr5 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13000 -230 13000 -260 {}
N 13000 -170 13000 -140 {}
C {lab_pin.sym} 13000 -260 0 1 {name=l_vref_13000_-260 lab=vref}
C {lab_pin.sym} 13000 -140 0 1 {name=l_vss_13000_-140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 13400 60 0 0 {name=cr2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13400 30 13400 0 {}
N 13400 90 13400 300 {}
C {lab_pin.sym} 13400 0 0 1 {name=l_vref_13400_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 13400 -200 0 0 {name=cr6 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13400 -230 13400 -260 {}
N 13400 -170 13400 -140 {}
C {lab_pin.sym} 13400 -260 0 1 {name=l_vref_13400_-260 lab=vref}
C {lab_pin.sym} 13400 -140 0 1 {name=l_vss_13400_-140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 13800 60 0 0 {name=cr3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13800 30 13800 0 {}
N 13800 90 13800 300 {}
C {lab_pin.sym} 13800 0 0 1 {name=l_vref_13800_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 13800 -200 0 0 {name=cr7 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 13800 -230 13800 -260 {}
N 13800 -170 13800 -140 {}
C {lab_pin.sym} 13800 -260 0 1 {name=l_vref_13800_-260 lab=vref}
C {lab_pin.sym} 13800 -140 0 1 {name=l_vss_13800_-140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 14200 60 0 0 {name=cr4 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 14200 30 14200 0 {}
N 14200 90 14200 300 {}
C {lab_pin.sym} 14200 0 0 1 {name=l_vref_14200_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 14200 -200 0 0 {name=cr8 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 14200 -230 14200 -260 {}
N 14200 -170 14200 -140 {}
C {lab_pin.sym} 14200 -260 0 1 {name=l_vref_14200_-260 lab=vref}
C {lab_pin.sym} 14200 -140 0 1 {name=l_vss_14200_-140 lab=vss}
T {eight units} 13020 180 0 0 0.2 0.2 {}
T {Each section is about 2.5 us: vdiv with Xcd1 to Xcd3, Xrfa1 to Xrfa3 with Xcf1 to Xcf4
and Xrfb1 with Xcr1 to Xcr8.} 9950 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 14480 -400 0 0 {name=pre1 model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 14500 -400 0 1 {name=b_pre1 lab=vss hide_texts=true}
C {lab_pin.sym} 14460 -400 0 0 {name=g_pre1 lab=d4}
T {gate at 25/29 vdd, as Xxclamp} 14570 -410 0 0 0.2 0.2 {}
N 14500 -600 14500 -430 {}
N 14500 -370 14500 -340 {}
C {lab_pin.sym} 14500 -340 0 1 {name=l_vf_14500_-340 lab=vf}
C {sg13g2_pr/sg13_hv_nmos.sym} 14880 -400 0 0 {name=pre2 model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 14900 -400 0 1 {name=b_pre2 lab=vss hide_texts=true}
C {lab_pin.sym} 14860 -400 0 0 {name=g_pre2 lab=d4}
T {matches Xpre1} 14970 -410 0 0 0.2 0.2 {}
N 14900 -600 14900 -430 {}
N 14900 -370 14900 -340 {}
C {lab_pin.sym} 14900 -340 0 1 {name=l_vref_14900_-340 lab=vref}
T {Xpre1 and Xpre2 follow d4 and charge vf and vref while they are far
below the divider. Like Xxclamp they let go 0.3 to 0.6 V below vref,
so they are off at rest.} 14440 340 0 0 0.2 0.2 {}
