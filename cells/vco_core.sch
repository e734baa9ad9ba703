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
C {sg13g2_pr/rppd.sym} 90 325 0 0 {name=RBA0 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 40 220 0 0 {name=l19 lab=a_n}
N 40 280 40 295 {}
N 40 295 40 310 {}
N 40 295 90 295 {}
C {lab_pin.sym} 90 355 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 0 340 0 0 {name=l21 lab=nb0}
C {lab_pin.sym} 40 370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 40 340 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 250 0 0 {name=CBA1 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 340 0 0 {name=MBA1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 200 325 0 0 {name=RBA1 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 150 220 0 0 {name=l24 lab=a_n}
N 150 280 150 295 {}
N 150 295 150 310 {}
N 150 295 200 295 {}
C {lab_pin.sym} 200 355 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 110 340 0 0 {name=l26 lab=nb1}
C {lab_pin.sym} 150 370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 150 340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 250 0 0 {name=CBA2 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=MBA2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 310 325 0 0 {name=RBA2 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 220 0 0 {name=l29 lab=a_n}
N 260 280 260 295 {}
N 260 295 260 310 {}
N 260 295 310 295 {}
C {lab_pin.sym} 310 355 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l31 lab=nb2}
C {lab_pin.sym} 260 370 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 260 340 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 370 250 0 0 {name=CBA3 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 340 0 0 {name=MBA3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 420 325 0 0 {name=RBA3 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 370 220 0 0 {name=l34 lab=a_p}
N 370 280 370 295 {}
N 370 295 370 310 {}
N 370 295 420 295 {}
C {lab_pin.sym} 420 355 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 330 340 0 0 {name=l36 lab=nb0}
C {lab_pin.sym} 370 370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 370 340 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 250 0 0 {name=CBA4 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=MBA4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 530 325 0 0 {name=RBA4 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 480 220 0 0 {name=l39 lab=a_p}
N 480 280 480 295 {}
N 480 295 480 310 {}
N 480 295 530 295 {}
C {lab_pin.sym} 530 355 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 440 340 0 0 {name=l41 lab=nb1}
C {lab_pin.sym} 480 370 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 480 340 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 590 250 0 0 {name=CBA5 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 340 0 0 {name=MBA5 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 640 325 0 0 {name=RBA5 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 590 220 0 0 {name=l44 lab=a_p}
N 590 280 590 295 {}
N 590 295 590 310 {}
N 590 295 640 295 {}
C {lab_pin.sym} 640 355 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 550 340 0 0 {name=l46 lab=nb2}
C {lab_pin.sym} 590 370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 590 340 0 1 {name=l48 lab=vss}
T {binary units, switch on while its band bit is low} 40 400 0 0 0.15 0.15 {}
T {MBA0 to MBA5, 4 um a unit
Ron 154 ohm, Q 7.3 at 16 GHz (5.2 slow_hot)
off 4.0 fF, so a unit steps 4.9 of 8.9 fF
2 um would halve Q, 8 um lose 17 % of the step
m as its capacitor, same Q in every bit
full 1.2 V gate drive, drain and source at vss} -260 290 0 0 0.15 0.15 {}
T {2.43 um units: band 0 low enough at fast_hot_low, band 7 high enough at slow_hot} 40 460 0 0 0.15 0.15 {}
T {31 kohm holds each open switch drain at vss} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=CWAn model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 700 220 0 0 {name=l49 lab=a_n}
C {lab_pin.sym} 700 280 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=CWAp model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 800 220 0 0 {name=l51 lab=a_p}
C {lab_pin.sym} 800 280 0 0 {name=l52 lab=vss}
T {wire load} 700 300 0 0 0.15 0.15 {}
T {inputs crossed, the ring inverts here} 40 440 0 0 0.15 0.15 {}
T {stage B} 1140 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -430 0 0 {name=RLB1 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1600 -430 0 0 {name=RLB2 model=rppd spiceprefix=X w=6e-6 l=1.4e-6 b=0 m=1 body=vss}
T {72 ohm, 250 mV swing} 1220 -440 0 0 0.15 0.15 {}
N 1200 -460 1200 -490 {}
N 1600 -460 1600 -490 {}
N 1200 -490 1600 -490 {}
C {lab_pin.sym} 1200 -490 0 0 {name=l53 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1180 -300 0 0 {name=QMB1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=QXB1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 1 {name=QXB2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1620 -300 0 1 {name=QMB2 model=npn13G2 spiceprefix=X Nx=3}
T {input pair, Nx=3 narrows the top band's corner spread} 1100 -250 0 0 0.15 0.15 {}
T {cross pair holds the half period} 1350 -320 0 0 0.15 0.15 {}
N 1200 -400 1200 -370 {}
N 1200 -330 1200 -370 {}
N 1320 -330 1320 -370 {}
N 1200 -370 1320 -370 {}
C {lab_pin.sym} 1320 -370 0 1 {name=l54 lab=out_n}
N 1600 -400 1600 -370 {}
N 1600 -330 1600 -370 {}
N 1480 -330 1480 -370 {}
N 1480 -370 1600 -370 {}
C {lab_pin.sym} 1480 -370 0 0 {name=l55 lab=out_p}
C {lab_pin.sym} 1160 -300 0 0 {name=l56 lab=a_p}
C {lab_pin.sym} 1640 -300 0 1 {name=l57 lab=a_n}
C {lab_pin.sym} 1280 -300 0 0 {name=l58 lab=out_p}
C {lab_pin.sym} 1520 -300 0 1 {name=l59 lab=out_n}
C {lab_pin.sym} 1200 -300 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1600 -300 0 0 {name=l63 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1220 -100 0 0 {name=QTB1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 1580 -100 0 1 {name=QTB2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1380 -150 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=1 m=1}
N 1200 -270 1200 -200 {}
N 1600 -270 1600 -200 {}
N 1240 -130 1240 -200 {}
N 1400 -180 1400 -200 {}
N 1400 -120 1400 -90 {}
N 1200 -200 1240 -200 {}
N 1240 -200 1400 -200 {}
N 1400 -200 1600 -200 {}
N 1320 -270 1320 -230 {}
N 1480 -270 1480 -230 {}
N 1560 -130 1560 -230 {}
N 1320 -230 1480 -230 {}
N 1480 -230 1560 -230 {}
C {lab_pin.sym} 1200 -100 0 0 {name=l64 lab=qbias}
C {lab_pin.sym} 1600 -100 0 1 {name=l65 lab=qbias}
C {lab_pin.sym} 1360 -60 0 0 {name=l66 lab=ctrl}
C {lab_pin.sym} 1360 -150 0 0 {name=l66q lab=qbias}
C {lab_pin.sym} 1400 -150 0 1 {name=l68q lab=vss}
C {lab_pin.sym} 1240 -100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1560 -100 0 0 {name=l69 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RTB1 model=rppd spiceprefix=X w=6e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RTB2 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1400 30 0 0 {name=RDB model=rppd spiceprefix=X w=1.3e-6 l=4e-6 b=0 m=1 body=vss}
N 1240 -70 1240 -30 {}
N 1560 -70 1560 -30 {}
N 1400 -30 1400 0 {}
N 1240 30 1240 60 {}
N 1560 30 1560 60 {}
N 1240 60 1400 60 {}
N 1400 60 1560 60 {}
C {lab_pin.sym} 1240 60 0 0 {name=l70 lab=vss}
T {1.5 mA fixed} 1250 70 0 0 0.15 0.15 {}
T {2 mA fixed} 1570 70 0 0 0.15 0.15 {}
T {RDB: 850 ohm, ceiling (qbias - VBE) / R tracks the tails} 1410 115 0 0 0.15 0.15 {}
T {QCB pins the drain of MTB at qbias - VBE} 1410 85 0 0 0.15 0.15 {}
T {MTB: thick gate, no DC into ctrl, wide for a low Ron at the ceiling} 1410 100 0 0 0.15 0.15 {}
T {band capacitors} 1140 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1140 250 0 0 {name=CBB0 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=MBB0 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 1190 325 0 0 {name=RBB0 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1140 220 0 0 {name=l71 lab=out_n}
N 1140 280 1140 295 {}
N 1140 295 1140 310 {}
N 1140 295 1190 295 {}
C {lab_pin.sym} 1190 355 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1100 340 0 0 {name=l73 lab=nb0}
C {lab_pin.sym} 1140 370 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1140 340 0 1 {name=l75 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 250 0 0 {name=CBB1 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 340 0 0 {name=MBB1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 1300 325 0 0 {name=RBB1 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1250 220 0 0 {name=l76 lab=out_n}
N 1250 280 1250 295 {}
N 1250 295 1250 310 {}
N 1250 295 1300 295 {}
C {lab_pin.sym} 1300 355 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1210 340 0 0 {name=l78 lab=nb1}
C {lab_pin.sym} 1250 370 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1250 340 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 250 0 0 {name=CBB2 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 340 0 0 {name=MBB2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 1410 325 0 0 {name=RBB2 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1360 220 0 0 {name=l81 lab=out_n}
N 1360 280 1360 295 {}
N 1360 295 1360 310 {}
N 1360 295 1410 295 {}
C {lab_pin.sym} 1410 355 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1320 340 0 0 {name=l83 lab=nb2}
C {lab_pin.sym} 1360 370 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1360 340 0 1 {name=l85 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1470 250 0 0 {name=CBB3 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 340 0 0 {name=MBB3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 1520 325 0 0 {name=RBB3 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1470 220 0 0 {name=l86 lab=out_p}
N 1470 280 1470 295 {}
N 1470 295 1470 310 {}
N 1470 295 1520 295 {}
C {lab_pin.sym} 1520 355 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1430 340 0 0 {name=l88 lab=nb0}
C {lab_pin.sym} 1470 370 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1470 340 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 250 0 0 {name=CBB4 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 340 0 0 {name=MBB4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {sg13g2_pr/rppd.sym} 1630 325 0 0 {name=RBB4 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l91 lab=out_p}
N 1580 280 1580 295 {}
N 1580 295 1580 310 {}
N 1580 295 1630 295 {}
C {lab_pin.sym} 1630 355 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1540 340 0 0 {name=l93 lab=nb1}
C {lab_pin.sym} 1580 370 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1580 340 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1690 250 0 0 {name=CBB5 model=cap_cmim spiceprefix=X w=2.43e-6 l=2.43e-6 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 340 0 0 {name=MBB5 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=4}
C {sg13g2_pr/rppd.sym} 1740 325 0 0 {name=RBB5 model=rppd spiceprefix=X w=0.5e-6 l=60e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1690 220 0 0 {name=l96 lab=out_p}
N 1690 280 1690 295 {}
N 1690 295 1690 310 {}
N 1690 295 1740 295 {}
C {lab_pin.sym} 1740 355 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1650 340 0 0 {name=l98 lab=nb2}
C {lab_pin.sym} 1690 370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1690 340 0 1 {name=l100 lab=vss}
T {binary units, switch on while its band bit is low} 1140 400 0 0 0.15 0.15 {}
T {sized as MBA0 to MBA5} 960 315 0 0 0.15 0.15 {}
T {2.43 um units, as in stage A} 1140 460 0 0 0.15 0.15 {}
T {31 kohm holds each open switch drain at vss} 1140 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=CWBn model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1800 220 0 0 {name=l101 lab=out_n}
C {lab_pin.sym} 1800 280 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 250 0 0 {name=CWBp model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1900 220 0 0 {name=l103 lab=out_p}
C {lab_pin.sym} 1900 280 0 0 {name=l104 lab=vss}
T {wire load} 1800 300 0 0 0.15 0.15 {}
T {drives clk_buf} 1140 440 0 0 0.15 0.15 {}
T {band bit inverters} 2200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -60 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 40 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2260 -90 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2260 -60 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2260 70 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2260 40 0 1 {name=l108 lab=vss}
N 2260 -30 2260 10 {}
C {lab_pin.sym} 2260 -30 0 1 {name=l109 lab=nb0}
N 2220 -60 2220 40 {}
C {lab_pin.sym} 2220 -60 0 0 {name=l110 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -60 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 40 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2460 -90 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2460 -60 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2460 70 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2460 40 0 1 {name=l114 lab=vss}
N 2460 -30 2460 10 {}
C {lab_pin.sym} 2460 -30 0 1 {name=l115 lab=nb1}
N 2420 -60 2420 40 {}
C {lab_pin.sym} 2420 -60 0 0 {name=l116 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -60 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 40 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2660 -90 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2660 -60 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2660 70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2660 40 0 1 {name=l120 lab=vss}
N 2660 -30 2660 10 {}
C {lab_pin.sym} 2660 -30 0 1 {name=l121 lab=nb2}
N 2620 -60 2620 40 {}
C {lab_pin.sym} 2620 -60 0 0 {name=l122 lab=band2}
T {nbias is not used by this cell} 2200 160 0 0 0.15 0.15 {}
