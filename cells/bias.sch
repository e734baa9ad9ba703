v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* bias.sch : rppd-referenced qbias and nbias, always on
* ------------------------------------------------------------------------} -400 -820 0 0 0.3 0.3 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=en}
C {opin.sym} -400 -680 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -660 0 0 {name=p3 lab=qbias}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vss}
N -40 -420 -40 -390 {lab=pa}
N -40 -390 0 -390 {lab=pa}
N 160 -180 160 -240 {lab=nb}
N 160 -240 -40 -240 {lab=nb}
N -40 -240 -40 -180 {lab=nb}
N 160 -210 200 -210 {lab=nb}
N 360 -420 360 -390 {lab=pc}
N 360 -390 400 -390 {lab=pc}
N 340 -180 360 -180 {lab=q3c}
N 260 -180 260 -120 {lab=x}
N 260 -120 400 -120 {lab=x}
N 600 -240 760 -240 {lab=y}
N 760 -240 760 -420 {lab=y}
N 1100 -240 1160 -240 {lab=qc}
N 1160 -240 1160 -180 {lab=qc}
N 960 -180 960 -120 {lab=qbias}
N 960 -120 1200 -120 {lab=qbias}
N 1200 -120 1380 -120 {lab=qbias}
N 1380 -120 1380 -90 {lab=qbias}
N 1300 -120 1300 -90 {lab=qbias}
N 0 -150 0 -90 {lab=e2}
N 200 -390 200 -210 {lab=nb}
N 400 -390 400 -210 {lab=pc}
N 400 -150 400 -90 {lab=x}
N 600 -390 600 -210 {lab=y}
N 1000 -150 1000 -90 {lab=eq9}
N 1200 -150 1200 -90 {lab=qbias}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -420 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} -20 -180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=10.19e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -420 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} 180 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -420 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/npn13G2.sym} 280 -180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -420 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -180 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=R2 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=35.33e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -420 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=R5 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=194.28e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -420 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -420 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -420 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {sg13g2_pr/npn13G2.sym} 980 -180 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=R9 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=3.54e-6}
C {sg13g2_pr/cap_cmim.sym} 1100 -180 0 0 {name=C11 model=cap_cmim spiceprefix=X m=1 w=10e-6 l=10e-6}
C {sg13g2_pr/npn13G2.sym} 1180 -180 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1200 -60 0 0 {name=R10 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=7.51e-6}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C10 model=cap_cmim spiceprefix=X m=1 w=40e-6 l=40e-6}
C {sg13g2_pr/cap_cpara.sym} 1380 -60 0 0 {name=C16 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=pa}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=vcc}
C {lab_pin.sym} 0 -420 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} -40 -180 0 1 {name=l4 lab=nb}
C {lab_pin.sym} 0 -180 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 160 -420 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 200 -450 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 200 -420 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 200 -150 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 200 -180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 -420 0 1 {name=l12 lab=pa}
C {lab_pin.sym} 300 -450 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 300 -420 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 300 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 300 -180 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 400 -390 0 0 {name=l17 lab=pc}
C {lab_pin.sym} 400 -450 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 400 -420 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 400 -180 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 560 -420 0 1 {name=l22 lab=pa}
C {lab_pin.sym} 600 -450 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 600 -420 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 600 -150 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 800 -390 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 800 -450 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 800 -420 0 1 {name=l28 lab=vcc}
C {lab_pin.sym} 960 -420 0 1 {name=l29 lab=pa}
C {lab_pin.sym} 1000 -450 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 1000 -420 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 1060 -420 0 1 {name=l32 lab=pc}
C {lab_pin.sym} 1100 -450 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1100 -420 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 960 -180 0 1 {name=l35 lab=qbias}
C {lab_pin.sym} 1000 -180 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1100 -150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1200 -210 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1200 -180 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1380 -30 0 0 {name=l43 lab=vss}
C {lab_wire.sym} 300 -360 0 0 {name=l62 sig_type=std_logic lab=q3c}
C {lab_wire.sym} 260 -180 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_wire.sym} 600 -240 0 0 {name=l64 sig_type=std_logic lab=y}
C {lab_wire.sym} 1000 -390 0 0 {name=l65 sig_type=std_logic lab=qc}
C {lab_wire.sym} 0 -150 0 0 {name=l66 sig_type=std_logic lab=e2}
C {lab_wire.sym} 1000 -150 0 0 {name=l67 sig_type=std_logic lab=eq9}
T {mirror unit, long for matching} 20 -384 0 0 0.15 0.15 {}
T {8:1 sets dVBE} 20 -144 0 0 0.15 0.15 {}
T {dVBE/R1, 40 uA ptat} 20 -24 0 0 0.15 0.15 {}
T {unit density} 220 -144 0 0 0.15 0.15 {}
T {VBE at ptat current} 320 -144 0 0 0.15 0.15 {}
T {follower, no base current} 420 -144 0 0 0.15 0.15 {}
T {VBE/R2 cancels the ptat slope} 420 -24 0 0 0.15 0.15 {}
T {pulls y low only with the core off} 620 -144 0 0 0.15 0.15 {}
T {start-up injector} 820 -384 0 0 0.15 0.15 {}
T {ptat share, one unit} 1020 -384 0 0 0.15 0.15 {}
T {ctat share, one unit} 1120 -384 0 0 0.15 0.15 {}
T {replica of the qbias unit} 1020 -144 0 0 0.15 0.15 {}
T {492 ohm, trimmed for Q9's lower VCE} 1020 -24 0 0 0.15 0.15 {}
T {loop compensation} 1120 -144 0 0 0.15 0.15 {}
T {beta helper for the fan-out} 1220 -144 0 0 0.15 0.15 {}
T {helper at 0.5 mA} 1220 -24 0 0 0.15 0.15 {}
T {2.4 pF} 1320 -24 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 -420 0 0 {name=R21 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=3.58e-6}
C {lab_pin.sym} 1600 -450 0 0 {name=l101 lab=vcc}
T {unit resistor, one swing drop} 1620 -384 0 0 0.15 0.15 {}
C {lab_wire.sym} 1680 -360 0 0 {name=l102 sig_type=std_logic lab=ref}
C {sg13g2_pr/npn13G2.sym} 1580 -180 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 -180 0 1 {name=l103 lab=qbias}
C {lab_pin.sym} 1600 -180 0 0 {name=l104 lab=vss}
T {1.13 qbias units} 1620 -144 0 0 0.15 0.15 {}
N 1600 -150 1600 -90 {lab=e21}
C {lab_wire.sym} 1600 -120 0 0 {name=l105 sig_type=std_logic lab=e21}
C {sg13g2_pr/rppd.sym} 1600 -60 0 0 {name=R22 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=3.06e-6}
C {lab_pin.sym} 1600 -30 0 0 {name=l106 lab=vss}
T {430 ohm, trimmed for Q21's lower VCE} 1620 -24 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1780 -180 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1800 -210 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1800 -180 0 0 {name=l108 lab=vss}
T {level shift, matched} 1820 -144 0 0 0.15 0.15 {}
N 1800 -150 1800 -90 {lab=fr}
C {lab_wire.sym} 1800 -120 0 0 {name=l109 sig_type=std_logic lab=fr}
C {sg13g2_pr/rppd.sym} 1800 -60 0 0 {name=R25 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=19.5e-6}
C {lab_pin.sym} 1800 -30 0 0 {name=l110 lab=vss}
T {10 kohm sink} 1820 -24 0 0 0.15 0.15 {}
N 2200 -240 1960 -240 {lab=rep}
N 1960 -240 1960 -180 {lab=rep}
C {sg13g2_pr/npn13G2.sym} 1980 -180 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2000 -210 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 2000 -180 0 0 {name=l112 lab=vss}
T {level shift, matched} 2020 -144 0 0 0.15 0.15 {}
N 2000 -150 2000 -90 {lab=fp}
C {lab_wire.sym} 2000 -120 0 0 {name=l113 sig_type=std_logic lab=fp}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R24 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=19.5e-6}
C {lab_pin.sym} 2000 -30 0 0 {name=l114 lab=vss}
T {10 kohm sink} 2020 -24 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 -420 0 0 {name=R23 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=3.58e-6}
C {lab_pin.sym} 2200 -450 0 0 {name=l115 lab=vcc}
T {same resistor as R21} 2220 -384 0 0 0.15 0.15 {}
N 2200 -390 2200 -210 {lab=rep}
C {lab_wire.sym} 2200 -240 0 0 {name=l116 sig_type=std_logic lab=rep}
C {sg13g2_pr/npn13G2.sym} 2180 -180 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2160 -180 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 2200 -180 0 0 {name=l118 lab=vss}
T {data transistor, base high} 2220 -144 0 0 0.15 0.15 {}
N 2200 -150 2200 -90 {lab=rs}
C {lab_wire.sym} 2200 -120 0 0 {name=l119 sig_type=std_logic lab=rs}
C {sg13g2_pr/npn13G2.sym} 2180 -60 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2200 -60 0 0 {name=l120 lab=vss}
T {clock transistor, one VBE} 2220 -24 0 0 0.15 0.15 {}
N 2160 -60 2160 -120 {lab=rs}
N 2160 -120 2200 -120 {lab=rs}
N 2200 -30 2200 30 {lab=rt}
C {lab_wire.sym} 2200 0 0 0 {name=l121 sig_type=std_logic lab=rt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 60 0 0 {name=MN17 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=1}
C {lab_pin.sym} 2160 60 0 1 {name=l122 lab=nbias}
C {lab_pin.sym} 2200 90 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2200 60 0 1 {name=l124 lab=vss}
T {one tail unit at the tail VDS} 2220 96 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -420 0 0 {name=MP22 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=2}
C {lab_pin.sym} 2500 -450 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 2500 -420 0 1 {name=l126 lab=vcc}
T {diode load} 2520 -384 0 0 0.15 0.15 {}
N 2460 -420 2460 -390 {lab=cb}
N 2460 -390 2500 -390 {lab=cb}
N 2500 -390 2500 -210 {lab=cb}
C {lab_wire.sym} 2500 -240 0 0 {name=l127 sig_type=std_logic lab=cb}
C {sg13g2_pr/npn13G2.sym} 2480 -180 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2460 -180 0 1 {name=l128 lab=fr}
C {lab_pin.sym} 2500 -180 0 0 {name=l129 lab=vss}
T {ref side} 2520 -144 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -420 0 0 {name=MP21 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=2}
C {lab_pin.sym} 2700 -450 0 0 {name=l130 lab=vcc}
C {lab_pin.sym} 2700 -420 0 1 {name=l131 lab=vcc}
T {diode load} 2720 -384 0 0 0.15 0.15 {}
N 2660 -420 2660 -390 {lab=ca}
N 2660 -390 2700 -390 {lab=ca}
N 2700 -390 2700 -210 {lab=ca}
C {lab_wire.sym} 2700 -240 0 0 {name=l132 sig_type=std_logic lab=ca}
C {sg13g2_pr/npn13G2.sym} 2680 -180 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2660 -180 0 1 {name=l133 lab=fp}
C {lab_pin.sym} 2700 -180 0 0 {name=l134 lab=vss}
T {replica side} 2720 -144 0 0 0.15 0.15 {}
N 2500 -150 2500 0 {lab=et}
N 2500 0 2700 0 {lab=et}
N 2700 0 2700 -150 {lab=et}
N 2600 0 2600 30 {lab=et}
C {lab_wire.sym} 2600 0 0 0 {name=l135 sig_type=std_logic lab=et}
C {sg13g2_pr/rppd.sym} 2600 60 0 0 {name=R28 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=5.57e-6}
T {3 kohm tail, 0.1 to 0.2 mA} 2620 96 0 0 0.15 0.15 {}
N 2600 90 2600 150 {lab=es}
C {lab_wire.sym} 2600 120 0 0 {name=l136 sig_type=std_logic lab=es}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 180 0 0 {name=MN18 model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=2 m=1}
C {lab_pin.sym} 2560 180 0 1 {name=l137 lab=en}
C {lab_pin.sym} 2600 210 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2600 180 0 1 {name=l139 lab=vss}
T {amplifier off with en low} 2620 216 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -420 0 0 {name=MP24 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=2}
C {lab_pin.sym} 2860 -420 0 1 {name=l140 lab=cb}
C {lab_pin.sym} 2900 -450 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 2900 -420 0 1 {name=l142 lab=vcc}
T {copies the ref side} 2920 -384 0 0 0.15 0.15 {}
N 2900 -390 2900 -210 {lab=nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -180 0 0 {name=MN21 model=sg13_lv_nmos spiceprefix=X w=3u l=0.3u ng=1 m=1}
C {lab_pin.sym} 2900 -150 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2900 -180 0 1 {name=l144 lab=vss}
T {tail density, VDS near nbias} 2920 -144 0 0 0.15 0.15 {}
N 2860 -180 2860 -240 {lab=nm}
N 2860 -240 2900 -240 {lab=nm}
N 2900 -240 3040 -240 {lab=nm}
N 3040 -240 3040 -180 {lab=nm}
N 3040 -180 3060 -180 {lab=nm}
C {lab_wire.sym} 2960 -240 0 0 {name=l145 sig_type=std_logic lab=nm}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -420 0 0 {name=MP23 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=4}
C {lab_pin.sym} 3060 -420 0 1 {name=l146 lab=ca}
C {lab_pin.sym} 3100 -450 0 0 {name=l147 lab=vcc}
C {lab_pin.sym} 3100 -420 0 1 {name=l148 lab=vcc}
T {twice the replica side} 3120 -384 0 0 0.15 0.15 {}
N 3100 -390 3100 -210 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -180 0 0 {name=MN22 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=1}
C {lab_pin.sym} 3100 -150 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3100 -180 0 1 {name=l150 lab=vss}
T {twice MN21} 3120 -144 0 0 0.15 0.15 {}
N 3100 -240 4100 -240 {lab=nbias}
C {lab_wire.sym} 3160 -240 0 0 {name=l151 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -420 0 0 {name=MP11 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {lab_pin.sym} 3260 -420 0 1 {name=l152 lab=pa}
C {lab_pin.sym} 3300 -450 0 0 {name=l153 lab=vcc}
C {lab_pin.sym} 3300 -420 0 1 {name=l154 lab=vcc}
T {ptat feed, 1.1 units} 3320 -384 0 0 0.15 0.15 {}
N 3300 -390 3300 -240 {lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -420 0 0 {name=MP12 model=sg13_hv_pmos spiceprefix=X w=44u l=1u ng=4 m=4}
C {lab_pin.sym} 3360 -420 0 1 {name=l155 lab=pc}
C {lab_pin.sym} 3400 -450 0 0 {name=l156 lab=vcc}
C {lab_pin.sym} 3400 -420 0 1 {name=l157 lab=vcc}
T {ctat feed, 1.1 units} 3420 -384 0 0 0.15 0.15 {}
N 3400 -390 3400 -240 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -180 0 0 {name=MN13 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=1}
C {lab_pin.sym} 3500 -150 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 3500 -180 0 1 {name=l159 lab=vss}
T {diode unit, nbias low impedance} 3520 -144 0 0 0.15 0.15 {}
N 3500 -240 3500 -210 {lab=nbias}
N 3460 -180 3460 -240 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -180 0 0 {name=MN14 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=10}
C {lab_pin.sym} 3660 -180 0 1 {name=l160 lab=gk}
C {lab_pin.sym} 3700 -150 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3700 -180 0 1 {name=l162 lab=vss}
T {ten more units with en low} 3720 -144 0 0 0.15 0.15 {}
N 3700 -240 3700 -210 {lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 3900 -180 0 0 {name=C15 model=cap_cmim spiceprefix=X m=1 w=50e-6 l=50e-6}
C {lab_pin.sym} 3900 -150 0 0 {name=l163 lab=vss}
T {3.76 pF} 3920 -144 0 0 0.15 0.15 {}
N 3900 -240 3900 -210 {lab=nbias}
C {sg13g2_pr/cap_cpara.sym} 4000 -180 0 0 {name=C17 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 4000 -150 0 0 {name=l164 lab=vss}
N 4000 -240 4000 -210 {lab=nbias}
C {sg13g2_pr/rppd.sym} 4100 -60 0 0 {name=R14 model=rppd spiceprefix=X b=0 m=1 body=vss w=0.5e-6 l=194.28e-6}
T {100 kohm gate feed} 4120 -24 0 0 0.15 0.15 {}
N 4100 -240 4100 -90 {lab=nbias}
N 4100 -30 4100 30 {lab=gk}
C {lab_wire.sym} 4100 0 0 0 {name=l165 sig_type=std_logic lab=gk}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 60 0 0 {name=MN15 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 4060 60 0 1 {name=l166 lab=en}
C {lab_pin.sym} 4100 90 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 4100 60 0 1 {name=l168 lab=vss}
T {thick oxide, en may reach 1.26 V} 4120 96 0 0 0.15 0.15 {}
T {The qbias unit is npn13G2 Nx=1 over the 500 ohm rppd unit. Its current is ptat plus ctat current over rppd,
so an I x R swing across an rppd load stays within a few percent at every corner.} -40 200 0 0 0.2 0.2 {}
T {MP11 and MP12 feed 1.1 qbias units into the diode MN13. The amplifier compares the drop of R23, carried by the
replica tail unit MN17 under a copy of the latch stack, with the drop of R21 at 1.13 qbias units, and trims nbias
until they match. A tail of four units then drops 0.26 to 0.28 V over its 126 ohm load at every corner.
Every node of the loop is diode loaded, because a replica loop with a high-impedance nbias node lost the
self-heated operating point of the lane decks.} -40 260 0 0 0.2 0.2 {}
T {en low: MN18 turns the amplifier off and MN14 joins the diode, so every two-level tail drops to a
keep-alive tenth and its stack stays biased. qbias ignores en and stays on with vcc, so no emitter node floats up to vcc - 0.57 V.} -40 380 0 0 0.2 0.2 {}
N 0 -390 0 -330 {lab=pa}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R3 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=46.5e-6}
T {12 kohm, ptat drop keeps Q2 under 1.6 V VCE} 20 -264 0 0 0.15 0.15 {}
N 0 -270 0 -210 {lab=c2}
C {lab_wire.sym} 0 -260 0 0 {name=l170 sig_type=std_logic lab=c2}
N 300 -390 300 -360 {lab=q3c}
N 300 -360 300 -330 {lab=q3c}
N 300 -360 340 -360 {lab=q3c}
N 340 -360 340 -180 {lab=q3c}
C {sg13g2_pr/npn13G2.sym} 280 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 260 -300 260 -330 {lab=q3c}
N 260 -330 300 -330 {lab=q3c}
C {lab_pin.sym} 300 -300 0 0 {name=l171 lab=vss}
T {diode as Q3, one VBE off its VCE} 320 -264 0 0 0.15 0.15 {}
N 300 -270 300 -210 {lab=c3}
C {lab_wire.sym} 300 -240 0 0 {name=l172 sig_type=std_logic lab=c3}
N 1000 -390 1000 -360 {lab=qc}
N 1000 -360 1000 -330 {lab=qc}
N 1000 -360 1100 -360 {lab=qc}
N 1100 -390 1100 -360 {lab=qc}
N 1100 -360 1100 -240 {lab=qc}
N 1100 -240 1100 -210 {lab=qc}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R11 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=7.16e-6}
T {960 ohm, 0.5 V off Q9's VCE} 1020 -264 0 0 0.15 0.15 {}
N 1000 -270 1000 -210 {lab=c9}
C {lab_wire.sym} 1000 -240 0 0 {name=l173 sig_type=std_logic lab=c9}
N 1600 -390 1600 -360 {lab=ref}
N 1600 -360 1600 -330 {lab=ref}
N 1600 -360 1760 -360 {lab=ref}
N 1760 -360 1760 -180 {lab=ref}
C {sg13g2_pr/npn13G2.sym} 1580 -300 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
N 1560 -300 1560 -330 {lab=ref}
N 1560 -330 1600 -330 {lab=ref}
C {lab_pin.sym} 1600 -300 0 0 {name=l174 lab=vss}
T {diode as Q21, one VBE off its VCE} 1620 -264 0 0 0.15 0.15 {}
N 1600 -270 1600 -210 {lab=c21}
C {lab_wire.sym} 1600 -240 0 0 {name=l175 sig_type=std_logic lab=c21}
T {R3, Q4, R11 and Q20 hold Q2, Q3, Q9 and Q21 below 1.35 V collector-emitter at every corner, against the
kit's vce_max of 1.6 V, because avalanche above it reverses the base current that qbias relies on. Q9 and Q21 draw
about 1 and 2 % less at a given VBE at the lower VCE, so R9 and R22 are trimmed to keep qbias and the swing.} -40 440 0 0 0.2 0.2 {}
