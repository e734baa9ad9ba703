v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* delay_rep.sch : clock-to-Q replica for the delayed data
* ------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=qbias}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=buf_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=buf_emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {data-level stage, the master data path} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=buf_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=buf_emit}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=buf_emit}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=qbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=buf_sink}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {four qbias units, 2 mA} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=buf_sink}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {125 ohm} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=buf_p}
T {150 ohm as the latch} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=buf_n}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CB1 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=buf_p}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CB2 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=buf_n}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CB3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=buf_emit}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=buf_p}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=low_p}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {follower to the lower level} 230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=buf_n}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=low_n}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=low_p}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=qbias}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=sink_p}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {sink, two qbias units} 630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=low_n}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=qbias}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=sink_n}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RS1 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l41 lab=sink_p}
C {lab_pin.sym} 1000 330 0 0 {name=l42 lab=vss}
T {250 ohm} 1030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RS2 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l43 lab=sink_n}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=vcc}
C {lab_pin.sym} 1420 330 0 0 {name=l47 lab=track}
C {lab_pin.sym} 1420 300 0 0 {name=l48 lab=vss}
T {upper pairs held static} 1430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=static_low}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=track}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=vcc}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=out_n}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=static_low}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=track}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=low_p}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
T {lower pair as the latch clock pair} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=hold}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=low_n}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=4}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
T {four units, 2 mA as the latch} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=out_p}
T {150 ohm as the latch} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 1400 630 0 0 {name=l76 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R3 w=1e-6 l=5.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 0 930 0 0 {name=l78 lab=static_low}
T {static base 0.3 V below vcc} 30 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R4 w=1e-6 l=42.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l79 lab=static_low}
C {lab_pin.sym} 200 930 0 0 {name=l80 lab=vss}
T {11 kohm, 0.2 mA} 230 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 400 870 0 0 {name=l81 lab=out_p}
C {lab_pin.sym} 400 930 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 600 870 0 0 {name=l83 lab=out_n}
C {lab_pin.sym} 600 930 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 870 0 0 {name=l85 lab=track}
C {lab_pin.sym} 800 930 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1000 870 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 1000 930 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1200 870 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1200 930 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=C6 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1400 870 0 0 {name=l91 lab=low_p}
C {lab_pin.sym} 1400 930 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C7 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 0 1170 0 0 {name=l93 lab=low_n}
C {lab_pin.sym} 0 1230 0 0 {name=l94 lab=vss}
