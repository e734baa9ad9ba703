v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* ctle.sch : emitter-degenerated CML CTLE, 3-bit boost
* ------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -540 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -520 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=boost0}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=boost1}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=boost2}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=qbias}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p11 lab=vss}
N 200 -240 260 -240 {lab=out_n}
N 1200 -240 1260 -240 {lab=out_p}
N 100 -90 200 -90 {lab=e_p}
N 1200 -90 1300 -90 {lab=e_n}
N 200 -30 700 -30 {lab=m_p}
N 1200 -30 1200 30 {lab=m_n}
N 1200 30 700 30 {lab=m_n}
N 320 230 480 230 {lab=a0}
N 320 430 480 430 {lab=b0}
N 620 230 780 230 {lab=a1}
N 620 430 780 430 {lab=b1}
N 920 230 1080 230 {lab=a2}
N 920 430 1080 430 {lab=b2}
N 200 -30 200 170 {lab=m_p}
N 200 170 920 170 {lab=m_p}
N 1200 30 1200 520 {lab=m_n}
N 1200 520 320 520 {lab=m_n}
N 320 490 320 520 {lab=m_n}
N 620 490 620 520 {lab=m_n}
N 920 490 920 520 {lab=m_n}
N 200 -270 200 -210 {lab=out_n}
N 200 -150 200 -90 {lab=e_p}
N 1200 -270 1200 -210 {lab=out_p}
N 1200 -150 1200 -90 {lab=e_n}
N 100 -30 100 30 {lab=t_p}
N 1300 -30 1300 30 {lab=t_n}
N 320 230 320 300 {lab=a0}
N 320 360 320 430 {lab=b0}
N 620 230 620 300 {lab=a1}
N 620 360 620 430 {lab=b1}
N 920 230 920 300 {lab=a2}
N 920 360 920 430 {lab=b2}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=vss w=4e-6 l=1.29e-6}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R2 model=rppd spiceprefix=X b=0 m=1 body=vss w=4e-6 l=1.29e-6}
C {sg13g2_pr/npn13G2.sym} 180 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1180 -180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R5 model=rppd spiceprefix=X b=0 m=1 body=vss w=12e-6 l=0.5e-6}
C {sg13g2_pr/rppd.sym} 1200 -60 0 0 {name=R6 model=rppd spiceprefix=X b=0 m=1 body=vss w=12e-6 l=0.5e-6}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R7 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=1.74e-6}
C {sg13g2_pr/npn13G2.sym} 80 -60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R3 model=rppd spiceprefix=X b=0 m=1 body=vss w=6e-6 l=3.58e-6}
C {sg13g2_pr/npn13G2.sym} 1280 -60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=R4 model=rppd spiceprefix=X b=0 m=1 body=vss w=6e-6 l=3.58e-6}
C {sg13g2_pr/cap_cpara.sym} 260 -210 0 0 {name=Cw_out_n model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1260 -210 0 0 {name=Cw_out_p model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 150 -60 0 0 {name=Cw_e_p model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 1250 -60 0 0 {name=Cw_e_n model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 450 0 0 0 {name=Cw_m_p model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 950 60 0 0 {name=Cw_m_n model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=C0p model=cap_cmim spiceprefix=X m=1 w=9.66e-6 l=9.66e-6}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {sg13g2_pr/cap_cmim.sym} 320 460 2 1 {name=C0n model=cap_cmim spiceprefix=X m=1 w=9.66e-6 l=9.66e-6}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=R0a model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 480 260 0 0 {name=C0a model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=R0b model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 480 460 0 0 {name=C0b model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=C1p model=cap_cmim spiceprefix=X m=1 w=13.67e-6 l=13.67e-6}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 330 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {sg13g2_pr/cap_cmim.sym} 620 460 2 1 {name=C1n model=cap_cmim spiceprefix=X m=1 w=13.67e-6 l=13.67e-6}
C {sg13g2_pr/rppd.sym} 700 260 0 0 {name=R1a model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 780 260 0 0 {name=C1a model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/rppd.sym} 700 460 0 0 {name=R1b model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 780 460 0 0 {name=C1b model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=C2p model=cap_cmim spiceprefix=X m=1 w=19.32e-6 l=19.32e-6}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {sg13g2_pr/cap_cmim.sym} 920 460 2 1 {name=C2n model=cap_cmim spiceprefix=X m=1 w=19.32e-6 l=19.32e-6}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=R2a model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 1080 260 0 0 {name=C2a model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/rppd.sym} 1000 460 0 0 {name=R2b model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=38.64e-6}
C {sg13g2_pr/cap_cpara.sym} 1080 460 0 0 {name=C2b model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=out_n}
C {lab_pin.sym} 1200 -330 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 1200 -270 0 0 {name=l4 lab=out_p}
C {lab_pin.sym} 160 -180 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 200 -180 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 1160 -180 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 1200 -180 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 60 -60 0 0 {name=l9 lab=qbias}
C {lab_pin.sym} 100 -30 0 0 {name=l10 lab=t_p}
C {lab_pin.sym} 100 -60 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 90 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1260 -60 0 0 {name=l13 lab=qbias}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 lab=t_n}
C {lab_pin.sym} 1300 -60 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 1300 90 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 260 -180 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 1260 -180 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 150 -30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1250 -30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 450 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 950 90 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 330 0 0 {name=l23 lab=boost0}
C {lab_pin.sym} 320 330 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 400 290 0 0 {name=l25 lab=t_p}
C {lab_pin.sym} 480 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 400 490 0 0 {name=l27 lab=t_n}
C {lab_pin.sym} 480 490 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 580 330 0 0 {name=l29 lab=boost1}
C {lab_pin.sym} 620 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 290 0 0 {name=l31 lab=t_p}
C {lab_pin.sym} 780 290 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 700 490 0 0 {name=l33 lab=t_n}
C {lab_pin.sym} 780 490 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 880 330 0 0 {name=l35 lab=boost2}
C {lab_pin.sym} 920 330 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1000 290 0 0 {name=l37 lab=t_p}
C {lab_pin.sym} 1080 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1000 490 0 0 {name=l39 lab=t_n}
C {lab_pin.sym} 1080 490 0 0 {name=l40 lab=vss}
C {lab_wire.sym} 100 -90 0 0 {name=l41 sig_type=std_logic lab=e_p}
C {lab_wire.sym} 1200 -90 0 0 {name=l42 sig_type=std_logic lab=e_n}
C {lab_wire.sym} 200 -30 0 0 {name=l43 sig_type=std_logic lab=m_p}
C {lab_wire.sym} 1200 -30 0 0 {name=l44 sig_type=std_logic lab=m_n}
C {lab_wire.sym} 320 230 0 0 {name=l45 sig_type=std_logic lab=a0}
C {lab_wire.sym} 320 430 0 0 {name=l46 sig_type=std_logic lab=b0}
C {lab_wire.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=a1}
C {lab_wire.sym} 620 430 0 0 {name=l48 sig_type=std_logic lab=b1}
C {lab_wire.sym} 920 230 0 0 {name=l49 sig_type=std_logic lab=a2}
C {lab_wire.sym} 920 430 0 0 {name=l50 sig_type=std_logic lab=b2}
T {I x R = 0.15 V, output at the data level} 220 -264 0 0 0.15 0.15 {}
T {I x R = 0.15 V} 1220 -264 0 0 0.15 0.15 {}
T {1.5 mA, near peak fT} 220 -144 0 0 0.15 0.15 {}
T {R0, never bypassed} 220 -24 0 0 0.15 0.15 {}
T {R0, shortest legal rppd} 1220 -24 0 0 0.15 0.15 {}
T {RE, 1 dB at 0.57 V} 720 36 0 0 0.15 0.15 {}
T {three qbias units} 120 96 0 0 0.15 0.15 {}
T {three qbias units} 1320 96 0 0 0.15 0.15 {}
T {CE 140 fF} 340 236 0 0 0.15 0.15 {}
T {switch bias} 420 296 0 0 0.15 0.15 {}
T {CE 2 x 140 fF} 640 236 0 0 0.15 0.15 {}
T {switch bias} 720 296 0 0 0.15 0.15 {}
T {CE 4 x 140 fF} 940 236 0 0 0.15 0.15 {}
T {switch bias} 1020 296 0 0 0.15 0.15 {}
T {M0: Ron 99 ohm at typical, 0.38 of RE
pole with CE 23 GHz (14 slow_hot)
off, 7 % of CE remains
0.95 V gate drive over the 0.25 V node} 420 312 0 0 0.15 0.15 {}
T {M1: twice M0 for twice CE
Ron 50 ohm, same pole
off, 6 % of CE remains} 720 312 0 0 0.15 0.15 {}
T {M2: four M0 for four CE
Ron 25 ohm, off 5 % of CE
all on 14 ohm, below 2 x R0 (33 ohm)} 1020 312 0 0 0.15 0.15 {}
T {The boost capacitors reach their switches through ac coupling, and each switch node sits at the
tail-emitter level (about 0.25 V) through 20 kohm. The 1.2 V code drives the gates directly, so no
sg13_lv pair sees more than 1.2 V while the emitters near 1.3 V see only capacitors. Every boost
capacitor has its bottom plate (c1) on the switch node, so the extracted plate capacitance lands
there on both sides and not on the emitters.} 0 680 0 0 0.2 0.2 {}
T {R0 and RE carry no dc current at balance, so the dc gain and the linear range are the same at
every code. The loads drop 0.15 V, which puts the output common mode at the data level and keeps
a fully switched output at 0.28 V per side, below the base of the next stage.} 0 790 0 0 0.2 0.2 {}
