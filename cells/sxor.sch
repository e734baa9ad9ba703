v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* sxor.sch : symmetrical Gilbert-cell XOR, matched inputs
* ------------------------------------------------------------------------} -1700 -880 0 0 0.3 0.3 {}
C {ipin.sym} -1700 -760 0 0 {name=p1 lab=a_p}
C {ipin.sym} -1700 -730 0 0 {name=p2 lab=a_n}
C {ipin.sym} -1700 -700 0 0 {name=p3 lab=b_p}
C {ipin.sym} -1700 -670 0 0 {name=p4 lab=b_n}
C {opin.sym} -1700 -640 0 0 {name=p5 lab=y_p}
C {opin.sym} -1700 -610 0 0 {name=p6 lab=y_n}
C {ipin.sym} -1700 -580 0 0 {name=p7 lab=nbias}
C {ipin.sym} -1700 -550 0 0 {name=p8 lab=qbias}
C {iopin.sym} -1700 -520 0 0 {name=p9 lab=vcc}
C {iopin.sym} -1700 -490 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -150 0 1 {name=QFa_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 1 {name=QSa_p model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 1380 250 0 0 {name=RSa_p w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CPa_p model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {sg13g2_pr/npn13G2.sym} 1060 -150 0 1 {name=QFa_n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1060 0 0 1 {name=QSa_n model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 1040 130 0 0 {name=RSa_n w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 -100 0 0 {name=CPa_n model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {sg13g2_pr/npn13G2.sym} -1400 -150 0 0 {name=QFb_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1400 0 0 0 {name=QSb_p model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -1380 250 0 1 {name=RSb_p w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1500 -100 0 1 {name=CPb_p model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {sg13g2_pr/npn13G2.sym} -1060 -150 0 0 {name=QFb_n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1060 0 0 0 {name=QSb_n model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -1040 130 0 1 {name=RSb_n w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1160 -100 0 1 {name=CPb_n model=cap_cmim spiceprefix=X w=1.5e-6 l=1.5e-6 m=1}
C {sg13g2_pr/npn13G2.sym} -620 130 0 0 {name=QLA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -220 130 0 1 {name=QLA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -700 0 0 0 {name=QUA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -500 0 0 1 {name=QUA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -340 0 0 0 {name=QUA3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -140 0 0 1 {name=QUA4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 260 0 0 {name=MA model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=2}
C {sg13g2_pr/cap_cpara.sym} -720 100 0 0 {name=CUA1 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} -120 100 0 0 {name=CUA2 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} -560 260 0 1 {name=CTA model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/npn13G2.sym} 620 130 0 1 {name=QLB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 130 0 0 {name=QLB2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 1 {name=QUB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QUB2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 0 0 1 {name=QUB3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QUB4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 260 0 1 {name=MB model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=2}
C {sg13g2_pr/cap_cpara.sym} 720 100 0 1 {name=CUB1 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 120 100 0 1 {name=CUB2 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 560 260 0 0 {name=CTB model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/rppd.sym} -80 -350 0 1 {name=R1 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -350 0 0 {name=R2 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -800 -190 0 0 {name=CY1 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} -420 -140 0 0 {name=CY2 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1300 -60 0 1 {name=CL1 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 960 -60 0 1 {name=CL2 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} -1300 -60 0 0 {name=CL3 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} -960 -60 0 0 {name=CL4 model=cparasitic spiceprefix=X C=3f}
N -1760 -420 1760 -420 {}
C {lab_pin.sym} -1760 -420 0 0 {name=l1 lab=vcc}
N -1760 380 1760 380 {}
C {lab_pin.sym} -1760 380 0 0 {name=l2 lab=vss}
N -80 -420 -80 -380 {}
N 80 -420 80 -380 {}
N -80 -320 -80 -250 {}
N 80 -320 80 -200 {}
N -680 -250 680 -250 {}
N -520 -200 520 -200 {}
C {lab_pin.sym} -680 -250 0 0 {name=l3 lab=y_p}
C {lab_pin.sym} 520 -200 2 0 {name=l4 lab=y_n}
T {126 ohm, both cells share the load} 100 -292 0 0 0.2 0.2 {}
T {Each input drives the upper quad of one cell and the lower pair of the other, so a and b see the same delay.} -700 -490 0 0 0.25 0.25 {}
C {lab_pin.sym} -680 0 2 0 {name=l5 lab=vss}
C {lab_pin.sym} -520 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 0 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -160 0 0 0 {name=l8 lab=vss}
N -680 -30 -680 -250 {}
N -160 -30 -160 -250 {}
N -520 -30 -520 -200 {}
N -320 -30 -320 -200 {}
C {lab_pin.sym} -720 0 0 0 {name=l9 lab=a_p}
C {lab_pin.sym} -360 0 0 0 {name=l10 lab=a_p}
C {lab_pin.sym} -480 0 2 0 {name=l11 lab=a_n}
C {lab_pin.sym} -120 0 2 0 {name=l12 lab=a_n}
N -680 30 -520 30 {}
N -320 30 -160 30 {}
C {lab_pin.sym} -600 130 2 0 {name=l13 lab=vss}
C {lab_pin.sym} -240 130 0 0 {name=l14 lab=vss}
N -600 30 -600 100 {}
N -240 30 -240 100 {}
C {lab_pin.sym} -640 130 0 0 {name=l15 lab=bl_p}
C {lab_pin.sym} -200 130 2 0 {name=l16 lab=bl_n}
N -600 160 -600 200 {}
N -600 200 -240 200 {}
N -240 200 -240 160 {}
N -420 260 -420 290 {}
N -420 200 -420 230 {}
N -420 290 -420 380 {}
C {lab_pin.sym} -460 260 0 0 {name=l17 lab=nbias}
N -600 70 -720 70 {}
C {lab_pin.sym} -720 130 0 0 {name=l18 lab=vss}
N -240 70 -120 70 {}
C {lab_pin.sym} -120 130 2 0 {name=l19 lab=vss}
N -560 200 -560 230 {}
C {lab_pin.sym} -560 290 0 0 {name=l20 lab=vss}
C {lab_wire.sym} -640 70 0 0 {name=w1 lab=uA1}
C {lab_wire.sym} -200 70 0 0 {name=w2 lab=uA2}
C {lab_wire.sym} -300 200 0 0 {name=w3 lab=tailA}
T {cell A} -660 -120 0 0 0.2 0.2 {}
T {upper quad, 1 mA} -500 45 0 0 0.2 0.2 {}
T {lower pair, 1 mA} -570 168 0 0 0.2 0.2 {}
T {two units, 1 mA a cell} -660 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 0 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 160 0 2 0 {name=l24 lab=vss}
N 680 -30 680 -250 {}
N 160 -30 160 -250 {}
N 520 -30 520 -200 {}
N 320 -30 320 -200 {}
C {lab_pin.sym} 720 0 2 0 {name=l25 lab=b_p}
C {lab_pin.sym} 360 0 2 0 {name=l26 lab=b_p}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=b_n}
C {lab_pin.sym} 120 0 0 0 {name=l28 lab=b_n}
N 680 30 520 30 {}
N 320 30 160 30 {}
C {lab_pin.sym} 600 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 240 130 2 0 {name=l30 lab=vss}
N 600 30 600 100 {}
N 240 30 240 100 {}
C {lab_pin.sym} 640 130 2 0 {name=l31 lab=al_p}
C {lab_pin.sym} 200 130 0 0 {name=l32 lab=al_n}
N 600 160 600 200 {}
N 600 200 240 200 {}
N 240 200 240 160 {}
N 420 260 420 290 {}
N 420 200 420 230 {}
N 420 290 420 380 {}
C {lab_pin.sym} 460 260 2 0 {name=l33 lab=nbias}
N 600 70 720 70 {}
C {lab_pin.sym} 720 130 2 0 {name=l34 lab=vss}
N 240 70 120 70 {}
C {lab_pin.sym} 120 130 0 0 {name=l35 lab=vss}
N 560 200 560 230 {}
C {lab_pin.sym} 560 290 2 0 {name=l36 lab=vss}
C {lab_wire.sym} 680 70 0 0 {name=w4 lab=uB1}
C {lab_wire.sym} 160 70 0 0 {name=w5 lab=uB2}
C {lab_wire.sym} 340 200 0 0 {name=w6 lab=tailB}
T {cell B} 560 -120 0 0 0.2 0.2 {}
T {upper quad, 1 mA} 380 45 0 0 0.2 0.2 {}
T {lower pair, 1 mA} 440 168 0 0 0.2 0.2 {}
T {two units, 1 mA a cell} 520 320 0 0 0.2 0.2 {}
N -680 -250 -800 -250 {}
N -800 -250 -800 -220 {}
C {lab_pin.sym} -800 -160 0 0 {name=l37 lab=vss}
T {wire estimates} -880 -130 0 0 0.2 0.2 {}
N -420 -200 -420 -170 {}
C {lab_pin.sym} -420 -110 2 0 {name=l38 lab=vss}
C {lab_pin.sym} -1380 -150 2 0 {name=l39 lab=vss}
N -1380 -180 -1380 -420 {}
N -1420 -150 -1580 -150 {}
C {lab_pin.sym} -1580 -150 0 0 {name=l40 lab=b_p}
N -1500 -150 -1500 -130 {}
N -1500 -70 -1380 -70 {}
C {lab_pin.sym} -1380 0 2 0 {name=l41 lab=vss}
N -1380 -120 -1380 -30 {}
C {lab_pin.sym} -1420 0 0 0 {name=l42 lab=qbias}
C {lab_pin.sym} -1380 -45 2 0 {name=l43 lab=bl_p}
N -1380 30 -1380 220 {}
N -1380 280 -1380 380 {}
C {lab_wire.sym} -1380 38 3 0 {name=w7 lab=sb_p}
N -1380 -90 -1300 -90 {}
C {lab_pin.sym} -1300 -30 2 0 {name=l44 lab=vss}
C {lab_pin.sym} -1040 -150 2 0 {name=l45 lab=vss}
N -1040 -180 -1040 -420 {}
N -1080 -150 -1240 -150 {}
C {lab_pin.sym} -1240 -150 0 0 {name=l46 lab=b_n}
N -1160 -150 -1160 -130 {}
N -1160 -70 -1040 -70 {}
C {lab_pin.sym} -1040 0 2 0 {name=l47 lab=vss}
N -1040 -120 -1040 -30 {}
C {lab_pin.sym} -1080 0 0 0 {name=l48 lab=qbias}
C {lab_pin.sym} -1040 -45 2 0 {name=l49 lab=bl_n}
N -1040 30 -1040 100 {}
N -1040 160 -1040 380 {}
C {lab_wire.sym} -1040 38 3 0 {name=w8 lab=sb_n}
N -1040 -90 -960 -90 {}
C {lab_pin.sym} -960 -30 2 0 {name=l50 lab=vss}
T {follower to the lower level, 1 mA} -1370 -240 0 0 0.2 0.2 {}
T {sink, two qbias units} -1370 35 0 0 0.2 0.2 {}
T {250 ohm} -1360 240 0 0 0.2 0.2 {}
T {peaking cap across the follower} -1720 -60 0 0 0.2 0.2 {}
T {b to the lower level} -1720 -330 0 0 0.25 0.25 {}
T {a to the lower level} 1460 -330 0 0 0.25 0.25 {}
C {lab_pin.sym} 1380 -150 0 0 {name=l51 lab=vss}
N 1380 -180 1380 -420 {}
N 1420 -150 1580 -150 {}
C {lab_pin.sym} 1580 -150 2 0 {name=l52 lab=a_p}
N 1500 -150 1500 -130 {}
N 1500 -70 1380 -70 {}
C {lab_pin.sym} 1380 0 0 0 {name=l53 lab=vss}
N 1380 -120 1380 -30 {}
C {lab_pin.sym} 1420 0 2 0 {name=l54 lab=qbias}
C {lab_pin.sym} 1380 -45 0 0 {name=l55 lab=al_p}
N 1380 30 1380 220 {}
N 1380 280 1380 380 {}
C {lab_wire.sym} 1380 38 3 0 {name=w9 lab=sa_p}
N 1380 -90 1300 -90 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1040 -150 0 0 {name=l57 lab=vss}
N 1040 -180 1040 -420 {}
N 1080 -150 1240 -150 {}
C {lab_pin.sym} 1240 -150 2 0 {name=l58 lab=a_n}
N 1160 -150 1160 -130 {}
N 1160 -70 1040 -70 {}
C {lab_pin.sym} 1040 0 0 0 {name=l59 lab=vss}
N 1040 -120 1040 -30 {}
C {lab_pin.sym} 1080 0 2 0 {name=l60 lab=qbias}
C {lab_pin.sym} 1040 -45 0 0 {name=l61 lab=al_n}
N 1040 30 1040 100 {}
N 1040 160 1040 380 {}
C {lab_wire.sym} 1040 38 3 0 {name=w10 lab=sa_n}
N 1040 -90 960 -90 {}
C {lab_pin.sym} 960 -30 0 0 {name=l62 lab=vss}
