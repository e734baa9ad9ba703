v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cml2cmos.sch : CML data level to 1.2 V CMOS
----------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=qbias}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ep}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower, one VBE down} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=en}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ep}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {unit sink, 0.5 mA} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=en}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=qbias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
T {500 ohm degeneration} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=ep}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=sp}
T {divider puts the gates near 0.8 V} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R4 w=1e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 260 230 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R5 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=en}
C {lab_pin.sym} 520 230 0 0 {name=l26 lab=sn}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R6 w=1e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 780 230 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 1060 230 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1060 200 0 0 {name=l32 lab=vss}
T {input pair} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1320 170 0 0 {name=l33 lab=y}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 1320 230 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1320 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=x}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vdd}
T {mirror load, single-ended out} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 280 430 0 0 {name=l41 lab=y}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=x}
C {lab_pin.sym} 280 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=5}
C {lab_pin.sym} 540 370 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 540 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l48 lab=vss}
T {tail, five times the reference} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 760 400 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 800 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l52 lab=vss}
T {reference about 0.1 mA} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R7 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1040 430 0 0 {name=l54 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=z}
C {lab_pin.sym} 1280 400 0 0 {name=l56 lab=y}
C {lab_pin.sym} 1320 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l58 lab=vdd}
T {squaring inverter} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=z}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=y}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 280 630 0 0 {name=l63 lab=out}
C {lab_pin.sym} 240 600 0 0 {name=l64 lab=z}
C {lab_pin.sym} 280 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=vdd}
T {output driver} 290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 570 0 0 {name=l67 lab=out}
C {lab_pin.sym} 500 600 0 0 {name=l68 lab=z}
C {lab_pin.sym} 540 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=C9 model=cap_cmim spiceprefix=X w=4e-6 l=4e-6 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l71 lab=ep}
C {lab_pin.sym} 780 630 0 0 {name=l72 lab=sp}
T {speed-up across the divider} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=C10 model=cap_cmim spiceprefix=X w=4e-6 l=4e-6 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1040 630 0 0 {name=l74 lab=sn}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 1300 570 0 0 {name=l75 lab=ep}
C {lab_pin.sym} 1300 630 0 0 {name=l76 lab=vss}
T {wire estimate} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 0 770 0 0 {name=l77 lab=en}
C {lab_pin.sym} 0 830 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 260 770 0 0 {name=l79 lab=sp}
C {lab_pin.sym} 260 830 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=C4 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 520 770 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 520 830 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=C5 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 780 770 0 0 {name=l83 lab=x}
C {lab_pin.sym} 780 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=C6 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1040 770 0 0 {name=l85 lab=y}
C {lab_pin.sym} 1040 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=C7 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1300 770 0 0 {name=l87 lab=z}
C {lab_pin.sym} 1300 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C8 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 0 970 0 0 {name=l89 lab=out}
C {lab_pin.sym} 0 1030 0 0 {name=l90 lab=vss}
