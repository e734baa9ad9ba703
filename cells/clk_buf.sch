v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* clk_buf.sch : VCO clock buffer and fan-out
* ------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ck_p}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ck_n}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ckd_p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ckd_n}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=qbias}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=mid_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=emit}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=emit}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=qbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=sink}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {four qbias units, 2 mA} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=sink}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {125 ohm} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=mid_p}
T {150 ohm, 0.3 V} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=mid_n}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=mid_p}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=ck_p}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
T {ck follower, 1.5 mA} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=mid_n}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=ck_n}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=ck_p}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=qbias}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=sink_p}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=vss}
T {three qbias units} 30 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=ck_n}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=qbias}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=sink_n}
C {lab_pin.sym} 220 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RS1 w=6e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l35 lab=sink_p}
C {lab_pin.sym} 400 330 0 0 {name=l36 lab=vss}
T {167 ohm} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RS2 w=6e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l37 lab=sink_n}
C {lab_pin.sym} 600 330 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 780 300 0 0 {name=l40 lab=mid_p}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=ckd_p}
C {lab_pin.sym} 820 300 0 0 {name=l42 lab=vss}
T {ckd follower, 2 mA for the demux} 830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 270 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 980 300 0 0 {name=l44 lab=mid_n}
C {lab_pin.sym} 1020 330 0 0 {name=l45 lab=ckd_n}
C {lab_pin.sym} 1020 300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=ckd_p}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=qbias}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=sinkd_p}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
T {four qbias units} 1230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1420 270 0 0 {name=l51 lab=ckd_n}
C {lab_pin.sym} 1380 300 0 0 {name=l52 lab=qbias}
C {lab_pin.sym} 1420 330 0 0 {name=l53 lab=sinkd_n}
C {lab_pin.sym} 1420 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=sinkd_p}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=vss}
T {125 ohm} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RS4 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l57 lab=sinkd_n}
C {lab_pin.sym} 200 630 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 400 570 0 0 {name=l59 lab=mid_p}
C {lab_pin.sym} 400 630 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 600 570 0 0 {name=l61 lab=mid_n}
C {lab_pin.sym} 600 630 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 570 0 0 {name=l63 lab=emit}
C {lab_pin.sym} 800 630 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C4 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1000 570 0 0 {name=l65 lab=ck_p}
C {lab_pin.sym} 1000 630 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C5 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1200 570 0 0 {name=l67 lab=ck_n}
C {lab_pin.sym} 1200 630 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C6 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1400 570 0 0 {name=l69 lab=ckd_p}
C {lab_pin.sym} 1400 630 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 870 0 0 {name=l71 lab=ckd_n}
C {lab_pin.sym} 0 930 0 0 {name=l72 lab=vss}
