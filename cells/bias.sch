v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* bias.sch : rppd-referenced qbias and nbias, always on
* ------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=en}
C {opin.sym} -400 -560 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -540 0 0 {name=p3 lab=qbias}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=vss}
N -40 -300 -40 -270 {lab=pa}
N -40 -270 0 -270 {lab=pa}
N 160 -180 160 -240 {lab=nb}
N 160 -240 -40 -240 {lab=nb}
N -40 -240 -40 -180 {lab=nb}
N 160 -210 200 -210 {lab=nb}
N 360 -300 360 -270 {lab=pc}
N 360 -270 400 -270 {lab=pc}
N 300 -240 340 -240 {lab=q3c}
N 340 -240 340 -180 {lab=q3c}
N 340 -180 360 -180 {lab=q3c}
N 260 -180 260 -120 {lab=x}
N 260 -120 400 -120 {lab=x}
N 600 -240 760 -240 {lab=y}
N 760 -240 760 -300 {lab=y}
N 1000 -270 1000 -240 {lab=qc}
N 1000 -240 1100 -240 {lab=qc}
N 1100 -240 1100 -270 {lab=qc}
N 1100 -240 1160 -240 {lab=qc}
N 1160 -240 1160 -180 {lab=qc}
N 960 -180 960 -120 {lab=qbias}
N 960 -120 1200 -120 {lab=qbias}
N 1200 -120 1380 -120 {lab=qbias}
N 1380 -120 1380 -90 {lab=qbias}
N 1300 -120 1300 -90 {lab=qbias}
N 1600 -270 1600 -240 {lab=nbias}
N 1600 -240 1700 -240 {lab=nbias}
N 1700 -240 1700 -270 {lab=nbias}
N 1600 -240 1600 -210 {lab=nbias}
N 1700 -240 1700 -210 {lab=nbias}
N 1560 -180 1560 -240 {lab=nbias}
N 1560 -240 1600 -240 {lab=nbias}
N 1700 -240 1800 -240 {lab=nbias}
N 1800 -240 1800 -120 {lab=nbias}
N 1800 -120 2200 -120 {lab=nbias}
N 2200 -120 2200 -90 {lab=nbias}
N 2000 -120 2000 -90 {lab=nbias}
N 2080 -120 2080 -90 {lab=nbias}
N 0 -270 0 -210 {lab=pa}
N 0 -150 0 -90 {lab=e2}
N 200 -270 200 -210 {lab=nb}
N 300 -270 300 -210 {lab=q3c}
N 400 -270 400 -210 {lab=pc}
N 400 -150 400 -90 {lab=x}
N 600 -270 600 -210 {lab=y}
N 1000 -270 1000 -210 {lab=qc}
N 1000 -150 1000 -90 {lab=eq9}
N 1100 -270 1100 -210 {lab=qc}
N 1200 -150 1200 -90 {lab=qbias}
N 1600 -270 1600 -210 {lab=nbias}
N 1700 -270 1700 -210 {lab=nbias}
N 2200 -30 2200 30 {lab=gk}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -300 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} -20 -180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=10.19e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} 180 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -300 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} 280 -180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -180 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=R2 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=35.33e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=R5 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=194.28e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -300 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {sg13g2_pr/npn13G2.sym} 980 -180 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=R9 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=3.58e-6}
C {sg13g2_pr/cap_cmim.sym} 1100 -180 0 0 {name=C11 model=cap_cmim spiceprefix=X m=1 w=10e-6 l=10e-6}
C {sg13g2_pr/npn13G2.sym} 1180 -180 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1200 -60 0 0 {name=R10 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=7.51e-6}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C10 model=cap_cmim spiceprefix=X m=1 w=40e-6 l=40e-6}
C {sg13g2_pr/cap_cpara.sym} 1380 -60 0 0 {name=C16 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -300 0 0 {name=MP11 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -300 0 0 {name=MP12 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -180 0 0 {name=MN13 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -180 0 0 {name=MN14 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=10}
C {sg13g2_pr/cap_cmim.sym} 2000 -60 0 0 {name=C15 model=cap_cmim spiceprefix=X m=1 w=30e-6 l=30e-6}
C {sg13g2_pr/cap_cpara.sym} 2080 -60 0 0 {name=C17 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/rppd.sym} 2200 -60 0 0 {name=R14 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=194.28e-6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 60 0 0 {name=MN15 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=pa}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=vcc}
C {lab_pin.sym} 0 -300 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} -40 -180 0 1 {name=l4 lab=nb}
C {lab_pin.sym} 0 -180 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 160 -300 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 200 -330 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 200 -300 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 200 -150 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 200 -180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 -300 0 1 {name=l12 lab=pa}
C {lab_pin.sym} 300 -330 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 300 -300 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 300 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 300 -180 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 400 -270 0 0 {name=l17 lab=pc}
C {lab_pin.sym} 400 -330 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 400 -300 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 400 -180 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 560 -300 0 1 {name=l22 lab=pa}
C {lab_pin.sym} 600 -330 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 600 -300 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 600 -150 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 800 -270 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 800 -330 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 800 -300 0 1 {name=l28 lab=vcc}
C {lab_pin.sym} 960 -300 0 1 {name=l29 lab=pa}
C {lab_pin.sym} 1000 -330 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 1000 -300 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 1060 -300 0 1 {name=l32 lab=pc}
C {lab_pin.sym} 1100 -330 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1100 -300 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 960 -180 0 1 {name=l35 lab=qbias}
C {lab_pin.sym} 1000 -180 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1100 -150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1200 -210 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1200 -180 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1380 -30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1600 -270 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 1560 -300 0 1 {name=l45 lab=pa}
C {lab_pin.sym} 1600 -330 0 0 {name=l46 lab=vcc}
C {lab_pin.sym} 1600 -300 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} 1660 -300 0 1 {name=l48 lab=pc}
C {lab_pin.sym} 1700 -330 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 1700 -300 0 1 {name=l50 lab=vcc}
C {lab_pin.sym} 1600 -150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1600 -180 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1660 -180 0 1 {name=l53 lab=gk}
C {lab_pin.sym} 1700 -150 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1700 -180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2000 -30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2080 -30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2200 -30 0 0 {name=l58 lab=gk}
C {lab_pin.sym} 2160 60 0 1 {name=l59 lab=en}
C {lab_pin.sym} 2200 90 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2200 60 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 300 -240 0 0 {name=l62 sig_type=std_logic lab=q3c}
C {lab_wire.sym} 260 -180 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_wire.sym} 600 -240 0 0 {name=l64 sig_type=std_logic lab=y}
C {lab_wire.sym} 1000 -270 0 0 {name=l65 sig_type=std_logic lab=qc}
C {lab_wire.sym} 0 -150 0 0 {name=l66 sig_type=std_logic lab=e2}
C {lab_wire.sym} 1000 -150 0 0 {name=l67 sig_type=std_logic lab=eq9}
T {mirror unit, long for matching} 20 -264 0 0 0.15 0.15 {}
T {8:1 sets dVBE} 20 -144 0 0 0.15 0.15 {}
T {dVBE/R1, 40 uA ptat} 20 -24 0 0 0.15 0.15 {}
T {unit density} 220 -144 0 0 0.15 0.15 {}
T {VBE at ptat current} 320 -144 0 0 0.15 0.15 {}
T {follower, no base current} 420 -144 0 0 0.15 0.15 {}
T {VBE/R2 cancels the ptat slope} 420 -24 0 0 0.15 0.15 {}
T {pulls y low only with the core off} 620 -144 0 0 0.15 0.15 {}
T {start-up injector} 820 -264 0 0 0.15 0.15 {}
T {ptat share, one unit} 1020 -264 0 0 0.15 0.15 {}
T {ctat share, one unit} 1120 -264 0 0 0.15 0.15 {}
T {replica of the qbias unit} 1020 -144 0 0 0.15 0.15 {}
T {unit resistor, 500 ohm} 1020 -24 0 0 0.15 0.15 {}
T {loop compensation} 1120 -144 0 0 0.15 0.15 {}
T {beta helper for the fan-out} 1220 -144 0 0 0.15 0.15 {}
T {helper at 0.5 mA} 1220 -24 0 0 0.15 0.15 {}
T {2.4 pF} 1320 -24 0 0 0.15 0.15 {}
T {1.1 units, tails sit below VGS} 1620 -264 0 0 0.15 0.15 {}
T {replica of the tail unit} 1620 -144 0 0 0.15 0.15 {}
T {ten more units with en low} 1720 -144 0 0 0.15 0.15 {}
T {1.35 pF} 2020 -24 0 0 0.15 0.15 {}
T {gate feed, no dc load} 2220 -24 0 0 0.15 0.15 {}
T {thick oxide, en may reach 1.26 V} 2220 96 0 0 0.15 0.15 {}
T {qbias unit: npn13G2 Nx=1 over rppd w=2u l=3.58u (500 ohm). The reference is ptat plus ctat current
through rppd, so every I x R swing over an rppd load stays between 0.25 and 0.29 V per side
at every corner. The mirrors run at 0.9 of the unit for that swing.} -40 200 0 0 0.2 0.2 {}
T {en high: nbias sets the reference current in every sg13_lv tail unit. en low: MN14 joins the replica,
so every two-level tail drops to a keep-alive tenth and its stack stays biased. The tails run at a
higher VDS than MN13 and draw about 8 % more than it.} -40 270 0 0 0.2 0.2 {}
T {qbias ignores en and stays on with vcc, so no emitter node floats up to vcc - 0.57 V.} -40 370 0 0 0.2 0.2 {}
