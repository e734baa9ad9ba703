v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* vco_core.sch : two-stage CML ring VCO with switched bands
* ------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -400 -860 0 0 {name=p1 lab=ctrl}
C {ipin.sym} -400 -840 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -800 0 0 {name=p4 lab=band2}
C {opin.sym} -400 -780 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 -760 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -740 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=qbias}
C {iopin.sym} -400 -700 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -680 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -660 0 0 {name=p11 lab=vss}
T {stage A} 40 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -430 0 0 {name=RLA1 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 500 -430 0 0 {name=RLA2 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
T {72 ohm, 250 mV swing} 120 -440 0 0 0.15 0.15 {}
N 100 -460 100 -490 {}
N 500 -460 500 -490 {}
N 100 -490 500 -490 {}
C {lab_pin.sym} 100 -490 0 0 {name=l1 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 80 -300 0 0 {name=QMA1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=QXA1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 1 {name=QXA2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 520 -300 0 1 {name=QMA2 model=npn13G2 spiceprefix=X Nx=3}
T {input pair, Nx=3 narrows the top band's corner spread} 0 -250 0 0 0.15 0.15 {}
T {cross pair holds the half period} 250 -320 0 0 0.15 0.15 {}
N 100 -400 100 -370 {}
N 100 -330 100 -370 {}
N 220 -330 220 -370 {}
N 100 -370 220 -370 {}
C {lab_pin.sym} 220 -370 0 1 {name=l2 lab=a_n}
N 500 -400 500 -370 {}
N 500 -330 500 -370 {}
N 380 -330 380 -370 {}
N 380 -370 500 -370 {}
C {lab_pin.sym} 380 -370 0 0 {name=l3 lab=a_p}
C {lab_pin.sym} 60 -300 0 0 {name=l4 lab=out_n}
C {lab_pin.sym} 540 -300 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=a_p}
C {lab_pin.sym} 420 -300 0 1 {name=l7 lab=a_n}
C {lab_pin.sym} 100 -300 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 -300 0 0 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -100 0 0 {name=QTA1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 480 -100 0 1 {name=QTA2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 280 -150 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=MTA model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=1 m=1}
N 100 -270 100 -200 {}
N 500 -270 500 -200 {}
N 140 -130 140 -200 {}
N 300 -180 300 -200 {}
N 300 -120 300 -90 {}
N 100 -200 140 -200 {}
N 140 -200 300 -200 {}
N 300 -200 500 -200 {}
N 220 -270 220 -230 {}
N 380 -270 380 -230 {}
N 460 -130 460 -230 {}
N 220 -230 380 -230 {}
N 380 -230 460 -230 {}
C {lab_pin.sym} 100 -100 0 0 {name=l12 lab=qbias}
C {lab_pin.sym} 500 -100 0 1 {name=l13 lab=qbias}
C {lab_pin.sym} 260 -60 0 0 {name=l14 lab=ctrl}
C {lab_pin.sym} 260 -150 0 0 {name=l14q lab=qbias}
C {lab_pin.sym} 300 -150 0 1 {name=l16q lab=vss}
C {lab_pin.sym} 140 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 300 -60 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 460 -100 0 0 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=RTA1 model=rppd spiceprefix=X w=6e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RTA2 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 300 30 0 0 {name=RDA model=rppd spiceprefix=X w=1.3e-6 l=4e-6 b=0 m=1 body=vss}
N 140 -70 140 -30 {}
N 460 -70 460 -30 {}
N 300 -30 300 0 {}
N 140 30 140 60 {}
N 460 30 460 60 {}
N 140 60 300 60 {}
N 300 60 460 60 {}
C {lab_pin.sym} 140 60 0 0 {name=l18 lab=vss}
T {1.5 mA fixed} 150 70 0 0 0.15 0.15 {}
T {2 mA fixed} 470 70 0 0 0.15 0.15 {}
T {RDA: 850 ohm, ceiling (qbias - VBE) / R tracks the tails} 310 115 0 0 0.15 0.15 {}
T {QCA pins the drain of MTA at qbias - VBE} 310 85 0 0 0.15 0.15 {}
T {MTA: thick gate, no DC into ctrl, wide for a low Ron at the ceiling} 310 100 0 0 0.15 0.15 {}
T {band capacitors} 40 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 250 0 0 {name=CBA0 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 340 0 0 {name=MBA0 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 150 325 0 0 {name=RBA0 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 40 200 40 220 {}
N 40 280 40 295 {}
N 40 295 40 310 {}
N 40 295 150 295 {}
N 40 370 40 440 {}
N 150 355 150 440 {}
N 40 340 70 340 {}
N 70 340 70 400 {}
N 40 400 70 400 {}
C {lab_pin.sym} 0 340 0 0 {name=l200 lab=nb0}
C {sg13g2_pr/cap_cmim.sym} 280 250 0 0 {name=CBA1 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=MBA1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 390 325 0 0 {name=RBA1 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 280 200 280 220 {}
N 280 280 280 295 {}
N 280 295 280 310 {}
N 280 295 390 295 {}
N 280 370 280 440 {}
N 390 355 390 440 {}
N 280 340 310 340 {}
N 310 340 310 400 {}
N 280 400 310 400 {}
C {lab_pin.sym} 240 340 0 0 {name=l201 lab=nb1}
C {sg13g2_pr/cap_cmim.sym} 520 250 0 0 {name=CBA2 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MBA2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 630 325 0 0 {name=RBA2 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 520 200 520 220 {}
N 520 280 520 295 {}
N 520 295 520 310 {}
N 520 295 630 295 {}
N 520 370 520 440 {}
N 630 355 630 440 {}
N 520 340 550 340 {}
N 550 340 550 400 {}
N 520 400 550 400 {}
C {lab_pin.sym} 480 340 0 0 {name=l202 lab=nb2}
C {sg13g2_pr/cap_cmim.sym} 760 250 0 0 {name=CBA3 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 340 0 0 {name=MBA3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 870 325 0 0 {name=RBA3 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 760 200 760 220 {}
N 760 280 760 295 {}
N 760 295 760 310 {}
N 760 295 870 295 {}
N 760 370 760 440 {}
N 870 355 870 440 {}
N 760 340 790 340 {}
N 790 340 790 400 {}
N 760 400 790 400 {}
C {lab_pin.sym} 720 340 0 0 {name=l203 lab=nb0}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=CBA4 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=MBA4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 1110 325 0 0 {name=RBA4 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 1000 200 1000 220 {}
N 1000 280 1000 295 {}
N 1000 295 1000 310 {}
N 1000 295 1110 295 {}
N 1000 370 1000 440 {}
N 1110 355 1110 440 {}
N 1000 340 1030 340 {}
N 1030 340 1030 400 {}
N 1000 400 1030 400 {}
C {lab_pin.sym} 960 340 0 0 {name=l204 lab=nb1}
C {sg13g2_pr/cap_cmim.sym} 1240 250 0 0 {name=CBA5 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=MBA5 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 1350 325 0 0 {name=RBA5 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 1240 200 1240 220 {}
N 1240 280 1240 295 {}
N 1240 295 1240 310 {}
N 1240 295 1350 295 {}
N 1240 370 1240 440 {}
N 1350 355 1350 440 {}
N 1240 340 1270 340 {}
N 1270 340 1270 400 {}
N 1240 400 1270 400 {}
C {lab_pin.sym} 1200 340 0 0 {name=l205 lab=nb2}
N 0 200 520 200 {}
C {lab_pin.sym} 0 200 0 0 {name=l206 lab=a_n}
N 720 200 1240 200 {}
C {lab_pin.sym} 720 200 0 0 {name=l207 lab=a_p}
C {sg13g2_pr/cap_cpara.sym} 1540 250 0 0 {name=CWAn model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1540 220 0 0 {name=l208 lab=a_n}
N 1540 280 1540 440 {}
C {sg13g2_pr/cap_cpara.sym} 1640 250 0 0 {name=CWAp model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1640 220 0 0 {name=l209 lab=a_p}
N 1640 280 1640 440 {}
N 0 440 1640 440 {}
C {lab_pin.sym} 0 440 0 0 {name=l210 lab=vss}
T {wire load} 1540 300 0 0 0.15 0.15 {}
T {binary units, switch on while its band bit is low} 40 470 0 0 0.15 0.15 {}
T {31 kohm holds each open switch drain at vss} 40 490 0 0 0.15 0.15 {}
T {inputs crossed, the ring inverts here} 40 510 0 0 0.15 0.15 {}
T {2.43 um units: band 0 low enough at fast_hot_low, band 7 high enough at slow_hot} 40 530 0 0 0.15 0.15 {}
T {MBA0 to MBA5, 4 um a unit
Ron 154 ohm, Q 7.3 at 16 GHz (5.2 slow_hot)
off 4.0 fF, so a unit steps 4.9 of 8.9 fF
2 um would halve Q, 8 um lose 17 % of the step
m as its capacitor, same Q in every bit
full 1.2 V gate drive, drain and source at vss} -560 260 0 0 0.15 0.15 {}
T {stage B} 2040 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2100 -430 0 0 {name=RLB1 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2500 -430 0 0 {name=RLB2 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
T {72 ohm, 250 mV swing} 2120 -440 0 0 0.15 0.15 {}
N 2100 -460 2100 -490 {}
N 2500 -460 2500 -490 {}
N 2100 -490 2500 -490 {}
C {lab_pin.sym} 2100 -490 0 0 {name=l53 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 2080 -300 0 0 {name=QMB1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 2200 -300 0 0 {name=QXB1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2400 -300 0 1 {name=QXB2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2520 -300 0 1 {name=QMB2 model=npn13G2 spiceprefix=X Nx=3}
T {input pair, Nx=3 narrows the top band's corner spread} 2000 -250 0 0 0.15 0.15 {}
T {cross pair holds the half period} 2250 -320 0 0 0.15 0.15 {}
N 2100 -400 2100 -370 {}
N 2100 -330 2100 -370 {}
N 2220 -330 2220 -370 {}
N 2100 -370 2220 -370 {}
C {lab_pin.sym} 2220 -370 0 1 {name=l54 lab=out_n}
N 2500 -400 2500 -370 {}
N 2500 -330 2500 -370 {}
N 2380 -330 2380 -370 {}
N 2380 -370 2500 -370 {}
C {lab_pin.sym} 2380 -370 0 0 {name=l55 lab=out_p}
C {lab_pin.sym} 2060 -300 0 0 {name=l56 lab=a_p}
C {lab_pin.sym} 2540 -300 0 1 {name=l57 lab=a_n}
C {lab_pin.sym} 2180 -300 0 0 {name=l58 lab=out_p}
C {lab_pin.sym} 2420 -300 0 1 {name=l59 lab=out_n}
C {lab_pin.sym} 2100 -300 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2220 -300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2500 -300 0 0 {name=l63 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2120 -100 0 0 {name=QTB1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 2480 -100 0 1 {name=QTB2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2280 -150 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -60 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=1 m=1}
N 2100 -270 2100 -200 {}
N 2500 -270 2500 -200 {}
N 2140 -130 2140 -200 {}
N 2300 -180 2300 -200 {}
N 2300 -120 2300 -90 {}
N 2100 -200 2140 -200 {}
N 2140 -200 2300 -200 {}
N 2300 -200 2500 -200 {}
N 2220 -270 2220 -230 {}
N 2380 -270 2380 -230 {}
N 2460 -130 2460 -230 {}
N 2220 -230 2380 -230 {}
N 2380 -230 2460 -230 {}
C {lab_pin.sym} 2100 -100 0 0 {name=l64 lab=qbias}
C {lab_pin.sym} 2500 -100 0 1 {name=l65 lab=qbias}
C {lab_pin.sym} 2260 -60 0 0 {name=l66 lab=ctrl}
C {lab_pin.sym} 2260 -150 0 0 {name=l66q lab=qbias}
C {lab_pin.sym} 2300 -150 0 1 {name=l68q lab=vss}
C {lab_pin.sym} 2140 -100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2300 -60 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2460 -100 0 0 {name=l69 lab=vss}
C {sg13g2_pr/rppd.sym} 2140 0 0 0 {name=RTB1 model=rppd spiceprefix=X w=6e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2460 0 0 0 {name=RTB2 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2300 30 0 0 {name=RDB model=rppd spiceprefix=X w=1.3e-6 l=4e-6 b=0 m=1 body=vss}
N 2140 -70 2140 -30 {}
N 2460 -70 2460 -30 {}
N 2300 -30 2300 0 {}
N 2140 30 2140 60 {}
N 2460 30 2460 60 {}
N 2140 60 2300 60 {}
N 2300 60 2460 60 {}
C {lab_pin.sym} 2140 60 0 0 {name=l70 lab=vss}
T {1.5 mA fixed} 2150 70 0 0 0.15 0.15 {}
T {2 mA fixed} 2470 70 0 0 0.15 0.15 {}
T {RDB: 850 ohm, ceiling (qbias - VBE) / R tracks the tails} 2310 115 0 0 0.15 0.15 {}
T {QCB pins the drain of MTB at qbias - VBE} 2310 85 0 0 0.15 0.15 {}
T {MTB: thick gate, no DC into ctrl, wide for a low Ron at the ceiling} 2310 100 0 0 0.15 0.15 {}
T {band capacitors} 2040 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2040 250 0 0 {name=CBB0 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 340 0 0 {name=MBB0 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 2150 325 0 0 {name=RBB0 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 2040 200 2040 220 {}
N 2040 280 2040 295 {}
N 2040 295 2040 310 {}
N 2040 295 2150 295 {}
N 2040 370 2040 440 {}
N 2150 355 2150 440 {}
N 2040 340 2070 340 {}
N 2070 340 2070 400 {}
N 2040 400 2070 400 {}
C {lab_pin.sym} 2000 340 0 0 {name=l211 lab=nb0}
C {sg13g2_pr/cap_cmim.sym} 2280 250 0 0 {name=CBB1 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 340 0 0 {name=MBB1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 2390 325 0 0 {name=RBB1 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 2280 200 2280 220 {}
N 2280 280 2280 295 {}
N 2280 295 2280 310 {}
N 2280 295 2390 295 {}
N 2280 370 2280 440 {}
N 2390 355 2390 440 {}
N 2280 340 2310 340 {}
N 2310 340 2310 400 {}
N 2280 400 2310 400 {}
C {lab_pin.sym} 2240 340 0 0 {name=l212 lab=nb1}
C {sg13g2_pr/cap_cmim.sym} 2520 250 0 0 {name=CBB2 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 340 0 0 {name=MBB2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 2630 325 0 0 {name=RBB2 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 2520 200 2520 220 {}
N 2520 280 2520 295 {}
N 2520 295 2520 310 {}
N 2520 295 2630 295 {}
N 2520 370 2520 440 {}
N 2630 355 2630 440 {}
N 2520 340 2550 340 {}
N 2550 340 2550 400 {}
N 2520 400 2550 400 {}
C {lab_pin.sym} 2480 340 0 0 {name=l213 lab=nb2}
C {sg13g2_pr/cap_cmim.sym} 2760 250 0 0 {name=CBB3 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 340 0 0 {name=MBB3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 2870 325 0 0 {name=RBB3 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 2760 200 2760 220 {}
N 2760 280 2760 295 {}
N 2760 295 2760 310 {}
N 2760 295 2870 295 {}
N 2760 370 2760 440 {}
N 2870 355 2870 440 {}
N 2760 340 2790 340 {}
N 2790 340 2790 400 {}
N 2760 400 2790 400 {}
C {lab_pin.sym} 2720 340 0 0 {name=l214 lab=nb0}
C {sg13g2_pr/cap_cmim.sym} 3000 250 0 0 {name=CBB4 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 340 0 0 {name=MBB4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 3110 325 0 0 {name=RBB4 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 3000 200 3000 220 {}
N 3000 280 3000 295 {}
N 3000 295 3000 310 {}
N 3000 295 3110 295 {}
N 3000 370 3000 440 {}
N 3110 355 3110 440 {}
N 3000 340 3030 340 {}
N 3030 340 3030 400 {}
N 3000 400 3030 400 {}
C {lab_pin.sym} 2960 340 0 0 {name=l215 lab=nb1}
C {sg13g2_pr/cap_cmim.sym} 3240 250 0 0 {name=CBB5 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 340 0 0 {name=MBB5 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 3350 325 0 0 {name=RBB5 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
N 3240 200 3240 220 {}
N 3240 280 3240 295 {}
N 3240 295 3240 310 {}
N 3240 295 3350 295 {}
N 3240 370 3240 440 {}
N 3350 355 3350 440 {}
N 3240 340 3270 340 {}
N 3270 340 3270 400 {}
N 3240 400 3270 400 {}
C {lab_pin.sym} 3200 340 0 0 {name=l216 lab=nb2}
N 2000 200 2520 200 {}
C {lab_pin.sym} 2000 200 0 0 {name=l217 lab=out_n}
N 2720 200 3240 200 {}
C {lab_pin.sym} 2720 200 0 0 {name=l218 lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 3540 250 0 0 {name=CWBn model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 3540 220 0 0 {name=l219 lab=out_n}
N 3540 280 3540 440 {}
C {sg13g2_pr/cap_cpara.sym} 3640 250 0 0 {name=CWBp model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 3640 220 0 0 {name=l220 lab=out_p}
N 3640 280 3640 440 {}
N 2000 440 3640 440 {}
C {lab_pin.sym} 2000 440 0 0 {name=l221 lab=vss}
T {wire load} 3540 300 0 0 0.15 0.15 {}
T {binary units, switch on while its band bit is low} 2040 470 0 0 0.15 0.15 {}
T {31 kohm holds each open switch drain at vss} 2040 490 0 0 0.15 0.15 {}
T {drives clk_buf} 2040 510 0 0 0.15 0.15 {}
T {2.43 um units, as in stage A} 2040 530 0 0 0.15 0.15 {}
T {sized as MBA0 to MBA5} 1760 315 0 0 0.15 0.15 {}
T {band bit inverters} 3900 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -60 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 40 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3960 -90 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3960 -60 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3960 70 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3960 40 0 1 {name=l108 lab=vss}
N 3960 -30 3960 10 {}
C {lab_pin.sym} 3960 -30 0 1 {name=l109 lab=nb0}
N 3920 -60 3920 40 {}
C {lab_pin.sym} 3920 -60 0 0 {name=l110 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -60 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 40 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4160 -90 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4160 -60 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 4160 70 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 4160 40 0 1 {name=l114 lab=vss}
N 4160 -30 4160 10 {}
C {lab_pin.sym} 4160 -30 0 1 {name=l115 lab=nb1}
N 4120 -60 4120 40 {}
C {lab_pin.sym} 4120 -60 0 0 {name=l116 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -60 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 40 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4360 -90 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 4360 -60 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 4360 70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 4360 40 0 1 {name=l120 lab=vss}
N 4360 -30 4360 10 {}
C {lab_pin.sym} 4360 -30 0 1 {name=l121 lab=nb2}
N 4320 -60 4320 40 {}
C {lab_pin.sym} 4320 -60 0 0 {name=l122 lab=band2}
T {nbias is not used by this cell} 3900 160 0 0 0.15 0.15 {}
