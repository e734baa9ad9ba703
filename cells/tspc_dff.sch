v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tspc_dff.sch : TSPC D flip-flop, rising edge
----------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, off in evaluate} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {precharge while ck low} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=n3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {output latch, holds while ck low} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=a3}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=q}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vdd}
T {buffer restores true polarity} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.75u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=n3}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1300 170 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1300 230 0 0 {name=l46 lab=vss}
T {wire estimate} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 0 370 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 0 430 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=C3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 260 370 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 260 430 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 520 370 0 0 {name=l51 lab=q}
C {lab_pin.sym} 520 430 0 0 {name=l52 lab=vss}
