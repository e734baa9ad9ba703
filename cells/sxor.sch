v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* sxor.sch : symmetrical Gilbert-cell XOR, matched inputs
* ------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a_p}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=a_n}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=b_p}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=b_n}
C {opin.sym} -400 -220 0 0 {name=p5 lab=y_p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=y_n}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=qbias}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFa_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=al_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower to the lower level, 1 mA} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QSa_p model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=al_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=qbias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=sa_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {sink, two qbias units} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RSa_p w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=sa_p}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {250 ohm} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPa_p model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=a_p}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=al_p}
T {cap_cmim across the follower, capacitive peaking} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QFa_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=a_n}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=al_n}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QSa_n model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=al_n}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=qbias}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=sa_n}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSa_n w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=sa_n}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CPa_n model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=a_n}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=al_n}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QFb_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=b_p}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=bl_p}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QSb_p model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=bl_p}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=qbias}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=sb_p}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RSb_p w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l33 lab=sb_p}
C {lab_pin.sym} 400 330 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CPb_p model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l35 lab=b_p}
C {lab_pin.sym} 600 330 0 0 {name=l36 lab=bl_p}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QFb_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=b_n}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=bl_n}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QSb_n model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=bl_n}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=qbias}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=sb_n}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RSb_n w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=sb_n}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CPb_n model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l47 lab=b_n}
C {lab_pin.sym} 1400 330 0 0 {name=l48 lab=bl_n}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QLA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=uA1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=bl_p}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=tailA}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {cell A lower pair} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QLA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=uA2}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=bl_n}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=tailA}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QUA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=y_p}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=a_p}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=uA1}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
T {cell A upper quad} 430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QUA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=y_n}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=a_n}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=uA1}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QUA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=y_n}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=a_p}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=uA2}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QUA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=y_p}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=a_n}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=uA2}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MA model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=2}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=tailA}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
T {two units, 1 mA a cell} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CUA1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1400 570 0 0 {name=l77 lab=uA1}
C {lab_pin.sym} 1400 630 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CUA2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 0 870 0 0 {name=l79 lab=uA2}
C {lab_pin.sym} 0 930 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CTA model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 200 870 0 0 {name=l81 lab=tailA}
C {lab_pin.sym} 200 930 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=QLB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=uB1}
C {lab_pin.sym} 380 900 0 0 {name=l84 lab=al_p}
C {lab_pin.sym} 420 930 0 0 {name=l85 lab=tailB}
C {lab_pin.sym} 420 900 0 0 {name=l86 lab=vss}
T {cell B lower pair} 430 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=QLB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 0 {name=l87 lab=uB2}
C {lab_pin.sym} 580 900 0 0 {name=l88 lab=al_n}
C {lab_pin.sym} 620 930 0 0 {name=l89 lab=tailB}
C {lab_pin.sym} 620 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QUB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=y_p}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=b_p}
C {lab_pin.sym} 820 930 0 0 {name=l93 lab=uB1}
C {lab_pin.sym} 820 900 0 0 {name=l94 lab=vss}
T {cell B upper quad} 830 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 900 0 0 {name=QUB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 870 0 0 {name=l95 lab=y_n}
C {lab_pin.sym} 980 900 0 0 {name=l96 lab=b_n}
C {lab_pin.sym} 1020 930 0 0 {name=l97 lab=uB1}
C {lab_pin.sym} 1020 900 0 0 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QUB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 0 {name=l99 lab=y_n}
C {lab_pin.sym} 1180 900 0 0 {name=l100 lab=b_p}
C {lab_pin.sym} 1220 930 0 0 {name=l101 lab=uB2}
C {lab_pin.sym} 1220 900 0 0 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=QUB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 870 0 0 {name=l103 lab=y_p}
C {lab_pin.sym} 1380 900 0 0 {name=l104 lab=b_n}
C {lab_pin.sym} 1420 930 0 0 {name=l105 lab=uB2}
C {lab_pin.sym} 1420 900 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=2}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=tailB}
C {lab_pin.sym} -20 1200 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=vss}
T {two units, 1 mA a cell} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CUB1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 200 1170 0 0 {name=l111 lab=uB1}
C {lab_pin.sym} 200 1230 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CUB2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 400 1170 0 0 {name=l113 lab=uB2}
C {lab_pin.sym} 400 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CTB model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 600 1170 0 0 {name=l115 lab=tailB}
C {lab_pin.sym} 600 1230 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 800 1230 0 0 {name=l118 lab=y_p}
T {150 ohm, both cells share the load} 830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l119 lab=vcc}
C {lab_pin.sym} 1000 1230 0 0 {name=l120 lab=y_n}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CY1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1200 1170 0 0 {name=l121 lab=y_p}
C {lab_pin.sym} 1200 1230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=CY2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1400 1170 0 0 {name=l123 lab=y_n}
C {lab_pin.sym} 1400 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CL1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 0 1470 0 0 {name=l125 lab=al_p}
C {lab_pin.sym} 0 1530 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CL2 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 200 1470 0 0 {name=l127 lab=al_n}
C {lab_pin.sym} 200 1530 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CL3 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 400 1470 0 0 {name=l129 lab=bl_p}
C {lab_pin.sym} 400 1530 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CL4 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 600 1470 0 0 {name=l131 lab=bl_n}
C {lab_pin.sym} 600 1530 0 0 {name=l132 lab=vss}
