v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* ctle.sch : emitter-degenerated CML CTLE, 3-bit boost
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -440 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -420 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=boost0}
C {ipin.sym} -400 -380 0 0 {name=p6 lab=boost1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=boost2}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=qbias}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1.5 mA, near peak fT} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=e_n}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {1.5 mA, near peak fT} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 model=rppd spiceprefix=X w=2e-6 l=1.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=out_n}
T {0.3 V drop, output at vcc - 0.3} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 model=rppd spiceprefix=X w=2e-6 l=1.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=out_p}
T {0.3 V drop, output at vcc - 0.3} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=e_p}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=qbias}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=t_p}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vss}
T {three units, 1.5 mA} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=e_n}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=qbias}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=t_n}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=vss}
T {three units, 1.5 mA} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R3 model=rppd spiceprefix=X w=6e-6 l=3.58e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1560 -30 0 0 {name=l21 lab=t_p}
C {lab_pin.sym} 1560 30 0 0 {name=l22 lab=vss}
T {unit resistor / 3} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 model=rppd spiceprefix=X w=6e-6 l=3.58e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=t_n}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=vss}
T {unit resistor / 3} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R5 model=rppd spiceprefix=X w=8e-6 l=0.04e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 170 0 0 {name=l25 lab=e_p}
C {lab_pin.sym} 260 230 0 0 {name=l26 lab=m_p}
T {R0, never bypassed, holds 0.4 V range} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R6 model=rppd spiceprefix=X w=8e-6 l=0.04e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 170 0 0 {name=l27 lab=m_n}
C {lab_pin.sym} 520 230 0 0 {name=l28 lab=e_n}
T {R0, never bypassed, holds 0.4 V range} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R7 model=rppd spiceprefix=X w=2e-6 l=1.91e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l29 lab=m_p}
C {lab_pin.sym} 780 230 0 0 {name=l30 lab=m_n}
T {RE, sets the boost ceiling} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C0p model=cap_cmim spiceprefix=X w=8.16e-6 l=8.16e-6 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l31 lab=m_p}
C {lab_pin.sym} 1040 230 0 0 {name=l32 lab=a0}
T {CE, 1 x 100 fF} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C0n model=cap_cmim spiceprefix=X w=8.16e-6 l=8.16e-6 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l33 lab=m_n}
C {lab_pin.sym} 1300 230 0 0 {name=l34 lab=b0}
T {CE, 1 x 100 fF} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1580 170 0 0 {name=l35 lab=a0}
C {lab_pin.sym} 1540 200 0 0 {name=l36 lab=boost0}
C {lab_pin.sym} 1580 230 0 0 {name=l37 lab=b0}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=vss}
T {switch at the tail-emitter level} 1600 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R0a model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 370 0 0 {name=l39 lab=a0}
C {lab_pin.sym} 0 430 0 0 {name=l40 lab=t_p}
T {holds the switch near 0.25 V} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R0b model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 370 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 260 430 0 0 {name=l42 lab=t_n}
T {holds the switch near 0.25 V} 300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=C0a model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 520 370 0 0 {name=l43 lab=a0}
C {lab_pin.sym} 520 430 0 0 {name=l44 lab=vss}
T {wire} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=C0b model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 780 370 0 0 {name=l45 lab=b0}
C {lab_pin.sym} 780 430 0 0 {name=l46 lab=vss}
T {wire} 820 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=C1p model=cap_cmim spiceprefix=X w=11.55e-6 l=11.55e-6 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l47 lab=m_p}
C {lab_pin.sym} 1040 430 0 0 {name=l48 lab=a1}
T {CE, 2 x 100 fF} 1080 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=C1n model=cap_cmim spiceprefix=X w=11.55e-6 l=11.55e-6 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l49 lab=m_n}
C {lab_pin.sym} 1300 430 0 0 {name=l50 lab=b1}
T {CE, 2 x 100 fF} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {lab_pin.sym} 1580 370 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 1540 400 0 0 {name=l52 lab=boost1}
C {lab_pin.sym} 1580 430 0 0 {name=l53 lab=b1}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=vss}
T {switch at the tail-emitter level} 1600 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1a model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=a1}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=t_p}
T {holds the switch near 0.25 V} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=R1b model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 570 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 260 630 0 0 {name=l58 lab=t_n}
T {holds the switch near 0.25 V} 300 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=C1a model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 520 570 0 0 {name=l59 lab=a1}
C {lab_pin.sym} 520 630 0 0 {name=l60 lab=vss}
T {wire} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 600 0 0 {name=C1b model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 780 570 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 780 630 0 0 {name=l62 lab=vss}
T {wire} 820 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=C2p model=cap_cmim spiceprefix=X w=16.33e-6 l=16.33e-6 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l63 lab=m_p}
C {lab_pin.sym} 1040 630 0 0 {name=l64 lab=a2}
T {CE, 4 x 100 fF} 1080 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=C2n model=cap_cmim spiceprefix=X w=16.33e-6 l=16.33e-6 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l65 lab=m_n}
C {lab_pin.sym} 1300 630 0 0 {name=l66 lab=b2}
T {CE, 4 x 100 fF} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 1580 570 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 1540 600 0 0 {name=l68 lab=boost2}
C {lab_pin.sym} 1580 630 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=vss}
T {switch at the tail-emitter level} 1600 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2a model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 770 0 0 {name=l71 lab=a2}
C {lab_pin.sym} 0 830 0 0 {name=l72 lab=t_p}
T {holds the switch near 0.25 V} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=R2b model=rppd spiceprefix=X w=0.5e-6 l=38.64e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 770 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 260 830 0 0 {name=l74 lab=t_n}
T {holds the switch near 0.25 V} 300 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=C2a model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 520 770 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 520 830 0 0 {name=l76 lab=vss}
T {wire} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=C2b model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 780 770 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 780 830 0 0 {name=l78 lab=vss}
T {wire} 820 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=Cw_out_p model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1040 770 0 0 {name=l79 lab=out_p}
C {lab_pin.sym} 1040 830 0 0 {name=l80 lab=vss}
T {wire to the next stage} 1080 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=Cw_out_n model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1300 770 0 0 {name=l81 lab=out_n}
C {lab_pin.sym} 1300 830 0 0 {name=l82 lab=vss}
T {wire to the next stage} 1340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 800 0 0 {name=Cw_e_p model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1560 770 0 0 {name=l83 lab=e_p}
C {lab_pin.sym} 1560 830 0 0 {name=l84 lab=vss}
T {wire} 1600 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=Cw_e_n model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 0 970 0 0 {name=l85 lab=e_n}
C {lab_pin.sym} 0 1030 0 0 {name=l86 lab=vss}
T {wire} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1000 0 0 {name=Cw_m_p model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 260 970 0 0 {name=l87 lab=m_p}
C {lab_pin.sym} 260 1030 0 0 {name=l88 lab=vss}
T {wire} 300 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1000 0 0 {name=Cw_m_n model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 520 970 0 0 {name=l89 lab=m_n}
C {lab_pin.sym} 520 1030 0 0 {name=l90 lab=vss}
T {wire} 560 1040 0 0 0.15 0.15 {}
T {Boost capacitors are AC-coupled to their switches, whose nodes sit at the tail-emitter level
(about 0.25 V) through 20 kohm. The 1.2 V code then drives the switch gates directly and no
sg13_lv terminal pair exceeds 1.2 V, while the emitter nodes near 1.3 V see only capacitors.} 0 1240 0 0 0.2 0.2 {}
T {RE and R0 carry no dc current, so the dc gain and the 0.4 V linear range are the same at
every code. Output common mode is vcc - 0.3 V and the input range covers vcc - 0.35 to vcc - 0.3 V.} 0 1300 0 0 0.2 0.2 {}
