v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* bias.sch : rppd-referenced qbias and nbias, always on
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=en}
C {opin.sym} -400 -460 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -440 0 0 {name=p3 lab=qbias}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pa}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcc}
T {mirror unit, long for matching} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {unit density} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=e2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {8:1 sets dVBE} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 model=rppd spiceprefix=X w=2e-6 l=10.19e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=e2}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
T {dVBE/R1, 40 uA ptat} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=q3c}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pa}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=q3c}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
T {VBE at ptat current} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 280 170 0 0 {name=l27 lab=pc}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=q3c}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vss}
T {follower, no base current} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R2 model=rppd spiceprefix=X w=1e-6 l=35.33e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=x}
C {lab_pin.sym} 520 230 0 0 {name=l32 lab=vss}
T {VBE/R2 cancels ptat slope} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=pc}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 800 200 0 0 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=pa}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1060 200 0 0 {name=l40 lab=vcc}
T {senses the core current} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R5 model=rppd spiceprefix=X w=0.5e-6 l=194.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1300 170 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1300 230 0 0 {name=l42 lab=vss}
T {pulls y low only when core is off} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=y}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=vcc}
T {start-up injector} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {lab_pin.sym} 280 430 0 0 {name=l47 lab=qc}
C {lab_pin.sym} 240 400 0 0 {name=l48 lab=pa}
C {lab_pin.sym} 280 370 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=vcc}
T {ptat share of 0.5 mA} 300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {lab_pin.sym} 540 430 0 0 {name=l51 lab=qc}
C {lab_pin.sym} 500 400 0 0 {name=l52 lab=pc}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 540 400 0 0 {name=l54 lab=vcc}
T {ctat share of 0.5 mA} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 370 0 0 {name=l55 lab=qc}
C {lab_pin.sym} 760 400 0 0 {name=l56 lab=qbias}
C {lab_pin.sym} 800 430 0 0 {name=l57 lab=eq9}
C {lab_pin.sym} 800 400 0 0 {name=l58 lab=vss}
T {replica of the 0.5 mA unit} 820 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R9 model=rppd spiceprefix=X w=2e-6 l=3.58e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1040 370 0 0 {name=l59 lab=eq9}
C {lab_pin.sym} 1040 430 0 0 {name=l60 lab=vss}
T {unit resistor, 500 ohm} 1080 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=qc}
C {lab_pin.sym} 1320 430 0 0 {name=l63 lab=qbias}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vss}
T {beta helper for the qbias fan-out} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R10 model=rppd spiceprefix=X w=1e-6 l=7.51e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=qbias}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=vss}
T {helper at 0.5 mA, low qbias impedance} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=C10 model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l67 lab=qbias}
C {lab_pin.sym} 260 630 0 0 {name=l68 lab=vss}
T {bypass, 2.4 pF} 300 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=C11 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=qc}
C {lab_pin.sym} 520 630 0 0 {name=l70 lab=vss}
T {helper loop compensation} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MP11 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {lab_pin.sym} 800 630 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 760 600 0 0 {name=l72 lab=pa}
C {lab_pin.sym} 800 570 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 800 600 0 0 {name=l74 lab=vcc}
T {10 % wider, tails run at lower VDS} 820 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MP12 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {lab_pin.sym} 1060 630 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=pc}
C {lab_pin.sym} 1060 570 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1060 600 0 0 {name=l78 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN13 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=1}
C {lab_pin.sym} 1320 570 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 1280 600 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 1320 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l82 lab=vss}
T {replica of the tail unit} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN14 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=10}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=nbias}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=gk}
C {lab_pin.sym} 20 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l86 lab=vss}
T {ten more units with en low} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=R14 model=rppd spiceprefix=X w=0.5e-6 l=194.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 770 0 0 {name=l87 lab=nbias}
C {lab_pin.sym} 260 830 0 0 {name=l88 lab=gk}
T {gate feed, no dc load} 300 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MN15 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 540 770 0 0 {name=l89 lab=gk}
C {lab_pin.sym} 500 800 0 0 {name=l90 lab=en}
C {lab_pin.sym} 540 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l92 lab=vss}
T {thick oxide, en may reach 1.26 V} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C15 model=cap_cmim spiceprefix=X w=30e-6 l=30e-6 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l93 lab=nbias}
C {lab_pin.sym} 780 830 0 0 {name=l94 lab=vss}
T {bypass, 1.35 pF} 820 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=C16 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1040 770 0 0 {name=l95 lab=qbias}
C {lab_pin.sym} 1040 830 0 0 {name=l96 lab=vss}
T {lane-long bias net} 1080 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=C17 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1300 770 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1300 830 0 0 {name=l98 lab=vss}
T {lane-long bias net} 1340 840 0 0 0.15 0.15 {}
T {en high: nbias sets 0.5 mA per tail unit. en low: MN14 joins the replica, so every
two-level tail drops to a keep-alive tenth and its stack stays biased. qbias ignores en
and stays on with vcc, so no emitter node floats up to vcc - 0.57 V.} 0 1040 0 0 0.2 0.2 {}
T {qbias unit: npn13G2 Nx=1 over rppd w=2u l=3.58u (500 ohm) sinks 0.5 mA.
Both outputs follow a flat reference over rppd, so I*R swings hold over the corners.} 0 1100 0 0 0.2 0.2 {}
T {R10 holds the helper at 0.5 mA. With a 10 kohm pull-down the operating point of a deck
with this cell, the front end and the long channel did not converge at slow_hot.} 0 1160 0 0 0.2 0.2 {}
