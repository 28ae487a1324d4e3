v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_trim: Gm lock, trim DAC, vref and cascode biases (hand-drawn)} -300 -780 0 0 0.5 0.5 {}
T {Branches from left to right: reference mirror, R_REF and the replica, DAC, error amplifier and loop capacitor,
vtail clamp, cascode bias and vref divider. NMOS bodies are on vss and PMOS bodies on vdd, through hidden labels
on every B pin. R is the kit's rppd formula at the drawn w and l.} -300 -730 0 0 0.25 0.25 {}

N -300 -600 20 -600 {}
N 20 -600 560 -600 {}
N 560 -600 1000 -600 {}
N 1000 -600 2700 -600 {}
N 2700 -600 4660 -600 {}
N 4660 -600 4960 -600 {}
N 4960 -600 5300 -600 {}
N 5300 -600 5830 -600 {}
N 5830 -600 6060 -600 {}
N 6060 -600 6360 -600 {}
N 6360 -600 6680 -600 {}
N 6680 -600 7010 -600 {}
N -300 300 20 300 {}
N 20 300 560 300 {}
N 560 300 1000 300 {}
N 1000 300 1300 300 {}
N 1300 300 1540 300 {}
N 1540 300 1780 300 {}
N 1780 300 2020 300 {}
N 2020 300 2260 300 {}
N 2260 300 2600 300 {}
N 2600 300 2800 300 {}
N 2800 300 3220 300 {}
N 3220 300 3620 300 {}
N 3620 300 4660 300 {}
N 4660 300 5300 300 {}
N 5300 300 5580 300 {}
N 5580 300 6060 300 {}
N 6060 300 6360 300 {}
N 6360 300 6680 300 {}
N 6680 300 7760 300 {}
N 7760 300 8160 300 {}
N 8160 300 8560 300 {}
N 8560 300 8960 300 {}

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

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=pref model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 20 -520 0 1 {name=b_pref lab=vdd hide_texts=true}
T {10 uA at about 1 V Vsg} 90 -530 0 0 0.2 0.2 {}
N 20 -600 20 -550 {}
N 20 -490 20 -450 {}
N 20 -450 -60 -450 {}
N -60 -450 -60 -520 {}
N -60 -520 -20 -520 {}
N -60 -450 -300 -450 {}

N 560 -380 220 -380 {}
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
C {lab_pin.sym} 220 260 0 0 {name=l_vref_220_260 lab=vref}
T {The centre tap reaches vref through 208 kOhm and has its own capacitor.
This keeps the source and sink noise and their DC mismatch off vref.} 120 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 540 -520 0 0 {name=psrc model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 560 -520 0 1 {name=b_psrc lab=vdd hide_texts=true}
C {lab_pin.sym} 520 -520 0 0 {name=g_psrc lab=iref}
T {I_REF into R_REF} 630 -530 0 0 0.2 0.2 {}
N 560 -600 560 -550 {}
N 560 -490 560 -475 {}
N 560 -475 560 -460 {}
N 560 -475 720 -475 {}
N 560 -400 560 -380 {}
N 560 -380 560 -360 {}
N 560 -300 560 -250 {}
N 560 -250 560 -70 {}
N 560 -250 660 -250 {}
N 660 -250 660 -435 {}
N 660 -435 720 -435 {}
N 560 -10 560 90 {}
N 560 150 560 300 {}
C {sg13g2_pr/rppd.sym} 560 -430 0 0 {name=rref1 model=rppd spiceprefix=X body=vss w=2u l=38.3u b=0 m=1 value=5.00k}
T {half of 9.975 kOhm} 575 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -330 0 0 {name=rref2 model=rppd spiceprefix=X body=vss w=2u l=38.3u b=0 m=1 value=5.00k}
T {half of 9.975 kOhm} 575 -285 0 0 0.2 0.2 {}
C {lab_wire.sym} 560 -470 0 1 {name=n_inp lab=inp}
C {lab_wire.sym} 560 -160 0 1 {name=n_inn lab=inn}
C {lab_wire.sym} 560 40 0 1 {name=n_msink lab=msink}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=csink model=sg13_hv_nmos spiceprefix=X w=87u l=1u ng=87 m=1}
C {lab_pin.sym} 560 -40 0 1 {name=b_csink lab=vss hide_texts=true}
C {lab_pin.sym} 520 -40 0 0 {name=g_csink lab=ncas}
T {sink cascode} 630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 120 0 0 {name=nsink model=sg13_hv_nmos spiceprefix=X w=87u l=4u ng=87 m=1}
C {lab_pin.sym} 560 120 0 1 {name=b_nsink lab=vss hide_texts=true}
C {lab_pin.sym} 520 120 0 0 {name=g_nsink lab=ndac}
T {returns I_REF from R_REF} 630 110 0 0 0.2 0.2 {}
C {ota_resistor.sym} 800 -415 0 0 {name=Xrep}
C {lab_pin.sym} 720 -395 0 0 {name=l_x_720_-395 lab=x}
C {lab_pin.sym} 720 -355 0 0 {name=l_vtail_720_-355 lab=vtail}
C {lab_pin.sym} 880 -475 0 1 {name=l_vcasn_880_-475 lab=vcasn}
C {lab_pin.sym} 880 -435 0 1 {name=l_vcasp_880_-435 lab=vcasp}
C {lab_pin.sym} 880 -395 0 1 {name=l_vdd_880_-395 lab=vdd}
C {lab_pin.sym} 880 -355 0 1 {name=l_vss_880_-355 lab=vss}
T {exact copy of the g1 OTA} 740 -300 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -40 0 0 {name=ndc model=sg13_hv_nmos spiceprefix=X w=87u l=1u ng=87 m=1}
C {lab_pin.sym} 1000 -40 0 1 {name=b_ndc lab=vss hide_texts=true}
T {cascode gate reference} 1070 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 120 0 0 {name=ndac model=sg13_hv_nmos spiceprefix=X w=87u l=4u ng=87 m=1}
C {lab_pin.sym} 1000 120 0 1 {name=b_ndac lab=vss hide_texts=true}
T {87 units carry I_REF, k = 50/87} 1070 110 0 0 0.2 0.2 {}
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
T {small drop at 0.2 uA} 1610 -180 0 0 0.2 0.2 {}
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
T {small drop at 0.4 uA} 1850 -180 0 0 0.2 0.2 {}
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
T {small drop at 0.9 uA} 2090 -180 0 0 0.2 0.2 {}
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
T {small drop at 1.7 uA} 2330 -180 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -520 0 0 {name=pea model=sg13_hv_pmos spiceprefix=X w=24u l=4u ng=4 m=1}
C {lab_pin.sym} 2700 -520 0 1 {name=b_pea lab=vdd hide_texts=true}
C {lab_pin.sym} 2660 -520 0 0 {name=g_pea lab=iref}
T {10 uA error amplifier tail} 2770 -530 0 0 0.2 0.2 {}
N 2700 -600 2700 -550 {}
N 2700 -490 2700 -440 {}
N 2600 -440 2700 -440 {}
N 2700 -440 2800 -440 {}
N 2600 -440 2600 -410 {}
N 2800 -440 2800 -410 {}
N 2600 -350 2600 60 {}
N 2600 60 2600 90 {}
N 2600 60 2700 60 {}
N 2700 60 2700 120 {}
N 2640 120 2700 120 {}
N 2700 120 2760 120 {}
N 2600 150 2600 300 {}
N 2800 150 2800 300 {}
N 2800 -350 2800 -200 {}
N 2800 -200 2800 90 {}
N 2800 -200 2880 -200 {}
N 2880 -200 2960 -200 {}
N 2960 -140 2960 -100 {}
N 2960 -100 3220 -100 {}
N 3220 -100 3620 -100 {}
N 3620 -100 4020 -100 {}
N 4020 -100 4420 -100 {}
N 3220 -200 3620 -200 {}
N 3620 -200 4020 -200 {}
N 4020 -200 4420 -200 {}
C {lab_wire.sym} 2650 -440 0 0 {name=n_eas lab=eas}
C {lab_wire.sym} 2600 -100 0 0 {name=n_ead lab=ead}
C {lab_pin.sym} 2880 -200 0 0 {name=l_vtail_280_-200 lab=vtail}
C {lab_wire.sym} 3090 -100 0 0 {name=n_cz lab=cz}
C {lab_pin.sym} 3220 -200 0 0 {name=l_x_620_-200 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -380 0 0 {name=ea1 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 2600 -380 0 1 {name=b_ea1 lab=vdd hide_texts=true}
C {lab_pin.sym} 2560 -380 0 0 {name=g_ea1 lab=vref}
T {gm near 80 uS} 2515 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -380 0 1 {name=ea2 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 2800 -380 0 1 {name=b_ea2 lab=vdd hide_texts=true}
C {lab_pin.sym} 2840 -380 0 1 {name=g_ea2 lab=x}
T {matches Xea1} 2875 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 120 0 1 {name=en1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 2600 120 0 1 {name=b_en1 lab=vss hide_texts=true}
T {mirror load} 2530 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 120 0 0 {name=en2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 2800 120 0 1 {name=b_en2 lab=vss hide_texts=true}
T {matches Xen1} 2870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2960 -170 0 0 {name=rz model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
T {cancels the right-half-plane zero} 3050 -180 0 0 0.2 0.2 {}
T {loop capacitor, four units, 36 pF in all} 3020 -80 0 0 0.2 0.2 {}
T {filter vtail noise at 1 MHz, two units} 3240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 -130 0 0 {name=cl1 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
N 3220 -160 3220 -200 {}
C {sg13g2_pr/cap_cmim.sym} 3620 -130 0 0 {name=cl2 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
N 3620 -160 3620 -200 {}
C {sg13g2_pr/cap_cmim.sym} 4020 -130 0 0 {name=cl3 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
N 4020 -160 4020 -200 {}
C {sg13g2_pr/cap_cmim.sym} 4420 -130 0 0 {name=cl4 model=cap_cmim spiceprefix=X w=75u l=80u m=1}
N 4420 -160 4420 -200 {}
C {sg13g2_pr/cap_cmim.sym} 3220 60 0 0 {name=ct1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 3220 30 3220 0 {}
N 3220 90 3220 300 {}
C {lab_pin.sym} 3220 0 0 1 {name=l_vtail_620_0 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 3620 60 0 0 {name=ct2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 3620 30 3620 0 {}
N 3620 90 3620 300 {}
C {lab_pin.sym} 3620 0 0 1 {name=l_vtail_1020_0 lab=vtail}

N 4660 -600 4660 -70 {}
N 4660 -10 4660 40 {}
N 4660 40 4660 90 {}
N 4660 40 4960 40 {}
N 4960 40 4960 -10 {}
N 4660 150 4660 300 {}
N 4960 -600 4960 -550 {}
N 4960 -490 4960 -450 {}
N 4960 -450 4960 -70 {}
N 4960 -450 5060 -450 {}
N 5060 -450 5060 -520 {}
N 5000 -520 5060 -520 {}
N 5060 -520 5260 -520 {}
N 5300 -600 5300 -550 {}
N 5300 -490 5300 40 {}
N 5300 40 5300 90 {}
N 5300 40 5380 40 {}
N 5380 40 5380 120 {}
N 5340 120 5380 120 {}
N 5380 120 5540 120 {}
N 5300 150 5300 300 {}
N 5580 90 5580 60 {}
N 5580 150 5580 300 {}
N 5830 -600 5830 -230 {}
N 5830 -170 5830 -140 {}
C {lab_wire.sym} 4810 40 0 0 {name=n_sc lab=sc}
C {lab_wire.sym} 4960 -300 0 1 {name=n_pd lab=pd}
C {lab_wire.sym} 5300 -300 0 1 {name=n_nd lab=nd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 -40 0 0 {name=mc model=sg13_hv_nmos spiceprefix=X w=0.35u l=2.7u ng=1 m=1}
C {lab_pin.sym} 4660 -40 0 1 {name=b_mc lab=vss hide_texts=true}
C {lab_pin.sym} 4620 -40 0 0 {name=g_mc lab=vref}
T {one finger of the replica input} 4730 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 120 0 0 {name=tc model=sg13_hv_nmos spiceprefix=X w=5.6u l=2u ng=1 m=1}
C {lab_pin.sym} 4660 120 0 1 {name=b_tc lab=vss hide_texts=true}
C {lab_pin.sym} 4620 120 0 0 {name=g_tc lab=vtail}
T {one finger of the replica tail} 4730 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4940 -40 0 0 {name=det model=sg13_hv_nmos spiceprefix=X w=5u l=2u ng=5 m=1}
C {lab_pin.sym} 4960 -40 0 1 {name=b_det lab=vss hide_texts=true}
C {lab_pin.sym} 4920 -40 0 0 {name=g_det lab=vtail}
T {under 20 nA at every lock} 5030 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -520 0 1 {name=pd model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 4960 -520 0 1 {name=b_pd lab=vdd hide_texts=true}
T {detector current mirror} 5080 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 -520 0 0 {name=pm model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 5300 -520 0 1 {name=b_pm lab=vdd hide_texts=true}
T {matches Xpd} 5370 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 120 0 1 {name=nd model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 5300 120 0 1 {name=b_nd lab=vss hide_texts=true}
T {sink mirror} 5230 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 120 0 0 {name=sink model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=10 m=1}
C {lab_pin.sym} 5580 120 0 1 {name=b_sink lab=vss hide_texts=true}
T {takes the 10 uA below 1.15 V} 5650 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 60 0 1 {name=l_vtail_920_60 lab=vtail}
C {sg13g2_pr/sg13_hv_nmos.sym} 5810 -200 0 0 {name=xclamp model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 5830 -200 0 1 {name=b_xclamp lab=vss hide_texts=true}
C {lab_pin.sym} 5790 -200 0 0 {name=g_xclamp lab=vxclamp}
T {off by 0.3 V at lock} 5900 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 5830 -140 0 1 {name=l_x_1170_-140 lab=x}
T {Above the tails' saturation edge the replica current can fall below the code-15 target
and hold vtail high. sc copies the replica tail drains, so Xdet turns on at that edge
in every corner, and Xsink takes 10 times its current.} 4620 340 0 0 0.2 0.2 {}
T {While the amplifier is saturated, the DAC pulls x low. Xxclamp stops x about
0.3 V below vref, so recovery after a fast ramp is quick.} 4620 430 0 0 0.2 0.2 {}

N 6060 -600 6060 -470 {}
N 6060 -410 6060 -370 {}
N 6060 -310 6060 -270 {}
N 6060 -270 6000 -270 {}
N 6000 -270 6000 -340 {}
N 6000 -340 6020 -340 {}
N 6060 -270 6060 -200 {}
N 6060 -200 6060 -70 {}
N 6060 -10 6060 90 {}
N 6060 150 6060 300 {}
N 6360 -600 6360 -550 {}
N 6360 -490 6360 -450 {}
N 6360 -450 6360 -70 {}
N 6360 -450 6460 -450 {}
N 6460 -450 6460 -520 {}
N 6400 -520 6460 -520 {}
N 6460 -520 6640 -520 {}
N 6680 -600 6680 -550 {}
N 6680 -490 6680 -200 {}
N 6680 -200 6680 -120 {}
N 6680 -120 6680 -70 {}
N 6680 -120 6620 -120 {}
N 6620 -120 6620 -40 {}
N 6620 -40 6640 -40 {}
N 6680 -10 6680 90 {}
N 6680 150 6680 300 {}
N 6360 -10 6360 90 {}
N 6360 150 6360 300 {}
C {sg13g2_pr/rppd.sym} 6060 -440 0 0 {name=ra model=rppd spiceprefix=X body=vss w=0.73u l=16u b=0 m=1 value=5.75k}
T {part of the load drop} 6150 -450 0 0 0.2 0.2 {}
C {lab_wire.sym} 6060 -390 0 1 {name=n_ra lab=ra}
C {lab_pin.sym} 6060 -200 0 1 {name=l_vcasp_0_-200 lab=vcasp}
C {lab_wire.sym} 6060 40 0 1 {name=n_sa lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 6040 -340 0 0 {name=da model=sg13_hv_pmos spiceprefix=X w=3u l=4u ng=1 m=1}
C {lab_pin.sym} 6060 -340 0 1 {name=b_da lab=vdd hide_texts=true}
T {extra Vsg for saturation margin} 6130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6040 -40 0 0 {name=ma model=sg13_hv_nmos spiceprefix=X w=1.05u l=2.7u ng=3 m=1}
C {lab_pin.sym} 6060 -40 0 1 {name=b_ma lab=vss hide_texts=true}
C {lab_pin.sym} 6020 -40 0 0 {name=g_ma lab=vref}
T {three replica input fingers} 6130 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6040 120 0 0 {name=ta model=sg13_hv_nmos spiceprefix=X w=16.8u l=2u ng=3 m=1}
C {lab_pin.sym} 6060 120 0 1 {name=b_ta lab=vss hide_texts=true}
C {lab_pin.sym} 6020 120 0 0 {name=g_ta lab=vtail}
T {three replica tail fingers at their Vds} 6130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6380 -520 0 1 {name=pn model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
C {lab_pin.sym} 6360 -520 0 1 {name=b_pn lab=vdd hide_texts=true}
T {0.25 V overdrive} 6470 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6660 -520 0 0 {name=pb model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
C {lab_pin.sym} 6680 -520 0 1 {name=b_pb lab=vdd hide_texts=true}
T {copies the branch into the vcasn diode} 6750 -530 0 0 0.2 0.2 {}
C {lab_wire.sym} 6360 -300 0 1 {name=n_pn lab=pn}
C {lab_wire.sym} 6360 40 0 1 {name=n_sb lab=sb}
C {lab_pin.sym} 6680 -200 0 1 {name=l_vcasn_620_-200 lab=vcasn}
C {lab_wire.sym} 6680 40 0 1 {name=n_qb lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 6340 -40 0 0 {name=mb model=sg13_hv_nmos spiceprefix=X w=1.05u l=2.7u ng=3 m=1}
C {lab_pin.sym} 6360 -40 0 1 {name=b_mb lab=vss hide_texts=true}
C {lab_pin.sym} 6320 -40 0 0 {name=g_mb lab=vref}
T {three replica input fingers, as Xma} 6430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6340 120 0 0 {name=tb model=sg13_hv_nmos spiceprefix=X w=16.8u l=2u ng=3 m=1}
C {lab_pin.sym} 6360 120 0 1 {name=b_tb lab=vss hide_texts=true}
C {lab_pin.sym} 6320 120 0 0 {name=g_tb lab=vtail}
T {as Xta} 6430 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6660 -40 0 0 {name=db model=sg13_hv_nmos spiceprefix=X w=1.35u l=3.5u ng=1 m=1}
C {lab_pin.sym} 6680 -40 0 1 {name=b_db lab=vss hide_texts=true}
T {extra Vgs for saturation margin} 6750 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6680 120 0 0 {name=rq model=rppd spiceprefix=X body=vss w=0.73u l=102u b=0 m=1 value=36.1k}
T {matches the OTA source resistor} 6770 110 0 0 0.2 0.2 {}
T {The vcasn branch takes its current from a plain PMOS mirror. A copy of Xda would
need the large Vsd of Xda, which the vcasn diode leaves it only at low current.} 6000 340 0 0 0.2 0.2 {}

N 7010 -600 7010 -570 {}
C {sg13g2_pr/rppd.sym} 7010 -540 0 0 {name=rd1 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -510 7010 -490 {}
C {lab_pin.sym} 7010 -500 0 0 {name=l_d1_0_-500 lab=d1}
C {sg13g2_pr/rppd.sym} 7010 -460 0 0 {name=rd2 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -430 7010 -410 {}
C {lab_pin.sym} 7010 -420 0 0 {name=l_d2_0_-420 lab=d2}
C {sg13g2_pr/rppd.sym} 7010 -380 0 0 {name=rd3 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -350 7010 -330 {}
C {lab_pin.sym} 7010 -340 0 0 {name=l_d3_0_-340 lab=d3}
C {sg13g2_pr/rppd.sym} 7010 -300 0 0 {name=rd4 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -270 7010 -250 {}
C {lab_pin.sym} 7010 -260 0 0 {name=l_d4_0_-260 lab=d4}
C {sg13g2_pr/rppd.sym} 7010 -220 0 0 {name=rd5 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -190 7010 -170 {}
C {lab_pin.sym} 7010 -180 0 0 {name=l_d5_0_-180 lab=d5}
C {sg13g2_pr/rppd.sym} 7010 -140 0 0 {name=rd6 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -110 7010 -90 {}
C {lab_pin.sym} 7010 -100 0 0 {name=l_d6_0_-100 lab=d6}
C {sg13g2_pr/rppd.sym} 7010 -60 0 0 {name=rd7 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7010 -30 7010 0 {}
N 7010 0 7135 0 {}
N 7135 0 7135 -590 {}
N 7135 -590 7260 -590 {}
N 7260 -590 7260 -570 {}
C {lab_pin.sym} 7010 0 0 0 {name=l_vxclamp_0_0 lab=vxclamp}
C {sg13g2_pr/rppd.sym} 7260 -540 0 0 {name=rd8 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -510 7260 -490 {}
C {lab_pin.sym} 7260 -500 0 0 {name=l_d8_250_-500 lab=d8}
C {sg13g2_pr/rppd.sym} 7260 -460 0 0 {name=rd9 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -430 7260 -410 {}
C {lab_pin.sym} 7260 -420 0 0 {name=l_d9_250_-420 lab=d9}
C {sg13g2_pr/rppd.sym} 7260 -380 0 0 {name=rd10 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -350 7260 -330 {}
C {lab_pin.sym} 7260 -340 0 0 {name=l_d10_250_-340 lab=d10}
C {sg13g2_pr/rppd.sym} 7260 -300 0 0 {name=rd11 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -270 7260 -250 {}
C {lab_pin.sym} 7260 -260 0 0 {name=l_d11_250_-260 lab=d11}
C {sg13g2_pr/rppd.sym} 7260 -220 0 0 {name=rd12 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -190 7260 -170 {}
C {lab_pin.sym} 7260 -180 0 0 {name=l_vref_250_-180 lab=vref}
C {sg13g2_pr/rppd.sym} 7260 -140 0 0 {name=rd13 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -110 7260 -90 {}
C {lab_pin.sym} 7260 -100 0 0 {name=l_d13_250_-100 lab=d13}
C {sg13g2_pr/rppd.sym} 7260 -60 0 0 {name=rd14 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7260 -30 7260 0 {}
N 7260 0 7385 0 {}
N 7385 0 7385 -590 {}
N 7385 -590 7510 -590 {}
N 7510 -590 7510 -570 {}
C {lab_pin.sym} 7260 0 0 0 {name=l_d14_250_0 lab=d14}
C {sg13g2_pr/rppd.sym} 7510 -540 0 0 {name=rd15 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -510 7510 -490 {}
C {lab_pin.sym} 7510 -500 0 0 {name=l_d15_500_-500 lab=d15}
C {sg13g2_pr/rppd.sym} 7510 -460 0 0 {name=rd16 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -430 7510 -410 {}
C {lab_pin.sym} 7510 -420 0 0 {name=l_d16_500_-420 lab=d16}
C {sg13g2_pr/rppd.sym} 7510 -380 0 0 {name=rd17 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -350 7510 -330 {}
C {lab_pin.sym} 7510 -340 0 0 {name=l_d17_500_-340 lab=d17}
C {sg13g2_pr/rppd.sym} 7510 -300 0 0 {name=rd18 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -270 7510 -250 {}
C {lab_pin.sym} 7510 -260 0 0 {name=l_d18_500_-260 lab=d18}
C {sg13g2_pr/rppd.sym} 7510 -220 0 0 {name=rd19 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -190 7510 -170 {}
C {lab_pin.sym} 7510 -180 0 0 {name=l_d19_500_-180 lab=d19}
C {sg13g2_pr/rppd.sym} 7510 -140 0 0 {name=rd20 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -110 7510 -90 {}
C {lab_pin.sym} 7510 -100 0 0 {name=l_d20_500_-100 lab=d20}
C {sg13g2_pr/rppd.sym} 7510 -60 0 0 {name=rd21 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7510 -30 7510 0 {}
N 7510 0 7635 0 {}
N 7635 0 7635 -590 {}
N 7635 -590 7760 -590 {}
N 7760 -590 7760 -570 {}
C {lab_pin.sym} 7510 0 0 0 {name=l_d21_500_0 lab=d21}
C {sg13g2_pr/rppd.sym} 7760 -540 0 0 {name=rd22 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -510 7760 -490 {}
C {lab_pin.sym} 7760 -500 0 0 {name=l_d22_750_-500 lab=d22}
C {sg13g2_pr/rppd.sym} 7760 -460 0 0 {name=rd23 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -430 7760 -410 {}
C {lab_pin.sym} 7760 -420 0 0 {name=l_d23_750_-420 lab=d23}
C {sg13g2_pr/rppd.sym} 7760 -380 0 0 {name=rd24 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -350 7760 -330 {}
C {lab_pin.sym} 7760 -340 0 0 {name=l_d24_750_-340 lab=d24}
C {sg13g2_pr/rppd.sym} 7760 -300 0 0 {name=rd25 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -270 7760 -250 {}
C {lab_pin.sym} 7760 -260 0 0 {name=l_d25_750_-260 lab=d25}
C {sg13g2_pr/rppd.sym} 7760 -220 0 0 {name=rd26 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -190 7760 -170 {}
C {lab_pin.sym} 7760 -180 0 0 {name=l_d26_750_-180 lab=d26}
C {sg13g2_pr/rppd.sym} 7760 -140 0 0 {name=rd27 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -110 7760 -90 {}
C {lab_pin.sym} 7760 -100 0 0 {name=l_d27_750_-100 lab=d27}
C {sg13g2_pr/rppd.sym} 7760 -60 0 0 {name=rd28 model=rppd spiceprefix=X body=vss w=1u l=50u b=0 m=1 value=13.0k}
N 7760 -30 7760 300 {}
C {sg13g2_pr/cap_cmim.sym} 8160 60 0 0 {name=cr1 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 8160 30 8160 0 {}
N 8160 90 8160 300 {}
C {lab_pin.sym} 8160 0 0 1 {name=l_vref_1150_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 8560 60 0 0 {name=cr2 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 8560 30 8560 0 {}
N 8560 90 8560 300 {}
C {lab_pin.sym} 8560 0 0 1 {name=l_vref_1550_0 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 8960 60 0 0 {name=cr3 model=cap_cmim spiceprefix=X w=75u l=75u m=1}
N 8960 30 8960 0 {}
N 8960 90 8960 300 {}
C {lab_pin.sym} 8960 0 0 1 {name=l_vref_1950_0 lab=vref}
T {vref noise below 5 nV at 1 MHz, three units} 8180 180 0 0 0.2 0.2 {}
T {Xrd1 to Xrd28 are equal units, about 9 uA in all. The x clamp gate sits at
21 of 28 units above vss and vref at 16 of 28.} 7010 340 0 0 0.2 0.2 {}
