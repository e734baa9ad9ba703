v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* vtoi.sch : Gm of prop - ref with acquisition pump
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=prop_p}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=prop_n}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ref_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pd_en}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=acq_up}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=acq_dn}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ctrl}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=qbias}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
T {followers and level shift} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=prop_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fpp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower to the lower level} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=prop_n}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=fpn}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {follower to the lower level} 270 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=ref_p}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=frp}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {follower to the lower level} 510 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=frn}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {follower to the lower level} 750 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RH1 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=fpp}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=bpp}
T {500 ohm shift keeps pair VBC low} 990 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RH2 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=fpn}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=bpn}
T {500 ohm shift keeps pair VBC low} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RH3 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=frp}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=brp}
T {500 ohm shift keeps pair VBC low} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RH4 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 240 170 0 0 {name=l23 lab=frn}
C {lab_pin.sym} 240 230 0 0 {name=l24 lab=brn}
T {500 ohm shift keeps pair VBC low} 270 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l25 lab=fpp}
C {lab_pin.sym} 480 230 0 0 {name=l26 lab=bpp}
T {bypass, five times the base load} 510 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l27 lab=fpn}
C {lab_pin.sym} 720 230 0 0 {name=l28 lab=bpn}
T {bypass, five times the base load} 750 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l29 lab=frp}
C {lab_pin.sym} 960 230 0 0 {name=l30 lab=brp}
T {bypass, five times the base load} 990 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l31 lab=frn}
C {lab_pin.sym} 1200 230 0 0 {name=l32 lab=brn}
T {bypass, five times the base load} 1230 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RQ model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=qbias}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=qbi}
T {2 kohm bounds BC current, op converges} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=CQ model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 240 370 0 0 {name=l35 lab=qbi}
C {lab_pin.sym} 240 430 0 0 {name=l36 lab=vss}
T {holds the sink bases} 270 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 370 0 0 {name=l37 lab=bpp}
C {lab_pin.sym} 460 400 0 0 {name=l38 lab=qbi}
C {lab_pin.sym} 500 430 0 0 {name=l39 lab=sf1}
C {lab_pin.sym} 500 400 0 0 {name=l40 lab=vss}
T {0.5 mA unit sink} 510 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l41 lab=bpn}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=qbi}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=sf2}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=vss}
T {0.5 mA unit sink} 750 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 370 0 0 {name=l45 lab=brp}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=qbi}
C {lab_pin.sym} 980 430 0 0 {name=l47 lab=sf3}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=vss}
T {0.5 mA unit sink} 990 440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l49 lab=brn}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=qbi}
C {lab_pin.sym} 1220 430 0 0 {name=l51 lab=sf4}
C {lab_pin.sym} 1220 400 0 0 {name=l52 lab=vss}
T {0.5 mA unit sink} 1230 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS1 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=sf1}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=vss}
T {500 ohm unit} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=RS2 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 240 570 0 0 {name=l55 lab=sf2}
C {lab_pin.sym} 240 630 0 0 {name=l56 lab=vss}
T {500 ohm unit} 270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=RS3 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 480 570 0 0 {name=l57 lab=sf3}
C {lab_pin.sym} 480 630 0 0 {name=l58 lab=vss}
T {500 ohm unit} 510 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RS4 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 720 570 0 0 {name=l59 lab=sf4}
C {lab_pin.sym} 720 630 0 0 {name=l60 lab=vss}
T {500 ohm unit} 750 640 0 0 0.15 0.15 {}
T {switching pairs} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=na}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=bpp}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=ep}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vss}
T {prop pair switches fully} 30 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 770 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 220 800 0 0 {name=l66 lab=bpn}
C {lab_pin.sym} 260 830 0 0 {name=l67 lab=ep}
C {lab_pin.sym} 260 800 0 0 {name=l68 lab=vss}
T {prop pair switches fully} 270 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 770 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 460 800 0 0 {name=l70 lab=brp}
C {lab_pin.sym} 500 830 0 0 {name=l71 lab=er}
C {lab_pin.sym} 500 800 0 0 {name=l72 lab=vss}
T {ref pair, collectors crossed} 510 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=na}
C {lab_pin.sym} 700 800 0 0 {name=l74 lab=brn}
C {lab_pin.sym} 740 830 0 0 {name=l75 lab=er}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=vss}
T {ref pair, collectors crossed} 750 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=3}
C {lab_pin.sym} 980 770 0 0 {name=l77 lab=ep}
C {lab_pin.sym} 940 800 0 0 {name=l78 lab=gt}
C {lab_pin.sym} 980 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l80 lab=vss}
T {3x reference, hv for the off state} 990 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MT2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=3}
C {lab_pin.sym} 1220 770 0 0 {name=l81 lab=er}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=gt}
C {lab_pin.sym} 1220 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l84 lab=vss}
T {3x reference, hv for the off state} 1230 840 0 0 0.15 0.15 {}
T {cascoded collector mirrors} -40 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MA model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=4}
C {lab_pin.sym} 20 1030 0 0 {name=l85 lab=sa}
C {lab_pin.sym} -20 1000 0 0 {name=l86 lab=na}
C {lab_pin.sym} 20 970 0 0 {name=l87 lab=vcc}
C {lab_pin.sym} 20 1000 0 0 {name=l88 lab=vcc}
T {four output units} 30 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MAC model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=4}
C {lab_pin.sym} 260 1030 0 0 {name=l89 lab=na}
C {lab_pin.sym} 220 1000 0 0 {name=l90 lab=pcas}
C {lab_pin.sym} 260 970 0 0 {name=l91 lab=sa}
C {lab_pin.sym} 260 1000 0 0 {name=l92 lab=sa}
T {cascode, own well} 270 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=4}
C {lab_pin.sym} 500 1030 0 0 {name=l93 lab=sm}
C {lab_pin.sym} 460 1000 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 500 970 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 500 1000 0 0 {name=l96 lab=vcc}
T {four output units} 510 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=MBC model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=4}
C {lab_pin.sym} 740 1030 0 0 {name=l97 lab=nb}
C {lab_pin.sym} 700 1000 0 0 {name=l98 lab=pcas}
C {lab_pin.sym} 740 970 0 0 {name=l99 lab=sm}
C {lab_pin.sym} 740 1000 0 0 {name=l100 lab=sm}
T {cascode, own well} 750 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MO model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 980 1030 0 0 {name=l101 lab=so}
C {lab_pin.sym} 940 1000 0 0 {name=l102 lab=na}
C {lab_pin.sym} 980 970 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 980 1000 0 0 {name=l104 lab=vcc}
T {1:4 source into ctrl} 990 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MOC model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 1030 0 0 {name=l105 lab=ctrl}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=pcas}
C {lab_pin.sym} 1220 970 0 0 {name=l107 lab=so}
C {lab_pin.sym} 1220 1000 0 0 {name=l108 lab=so}
T {cascode holds the ratio over ctrl} 1230 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MBN model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=sbn}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=vcc}
T {1:4 copy for the sink} 30 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=MBNC model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 260 1230 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 220 1200 0 0 {name=l114 lab=pcas}
C {lab_pin.sym} 260 1170 0 0 {name=l115 lab=sbn}
C {lab_pin.sym} 260 1200 0 0 {name=l116 lab=sbn}
T {cascode} 270 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l117 lab=snd}
C {lab_pin.sym} 460 1200 0 0 {name=l118 lab=nd}
C {lab_pin.sym} 500 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l120 lab=vss}
T {sink mirror, wide for low VDS} 510 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MNDC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=1}
C {lab_pin.sym} 740 1170 0 0 {name=l121 lab=nd}
C {lab_pin.sym} 700 1200 0 0 {name=l122 lab=ncas}
C {lab_pin.sym} 740 1230 0 0 {name=l123 lab=snd}
C {lab_pin.sym} 740 1200 0 0 {name=l124 lab=vss}
T {cascode} 750 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MNO model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 980 1170 0 0 {name=l125 lab=sno}
C {lab_pin.sym} 940 1200 0 0 {name=l126 lab=nd}
C {lab_pin.sym} 980 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l128 lab=vss}
T {sink into ctrl} 990 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNOC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 lab=ctrl}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=ncas}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 lab=sno}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 lab=vss}
T {cascode holds the ratio over ctrl} 1230 1240 0 0 0.15 0.15 {}
T {cascode gate bias} -40 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RPK model=rppd spiceprefix=X w=1e-6 l=26.6e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 1370 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 0 1430 0 0 {name=l134 lab=pk}
T {drop sets the mirror VSD} 30 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1400 0 0 {name=MPK model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 260 1430 0 0 {name=l135 lab=pcas}
C {lab_pin.sym} 220 1400 0 0 {name=l136 lab=pcas}
C {lab_pin.sym} 260 1370 0 0 {name=l137 lab=pk}
C {lab_pin.sym} 260 1400 0 0 {name=l138 lab=pk}
T {cascode gate reference} 270 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MNK2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l139 lab=pcas}
C {lab_pin.sym} 460 1400 0 0 {name=l140 lab=gn}
C {lab_pin.sym} 500 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l142 lab=vss}
T {reference copy} 510 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=MPK2 model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
C {lab_pin.sym} 740 1430 0 0 {name=l143 lab=ncas}
C {lab_pin.sym} 700 1400 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 740 1370 0 0 {name=l145 lab=vcc}
C {lab_pin.sym} 740 1400 0 0 {name=l146 lab=vcc}
T {reference copy} 750 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=MNK model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
C {lab_pin.sym} 980 1370 0 0 {name=l147 lab=ncas}
C {lab_pin.sym} 940 1400 0 0 {name=l148 lab=ncas}
C {lab_pin.sym} 980 1430 0 0 {name=l149 lab=nk}
C {lab_pin.sym} 980 1400 0 0 {name=l150 lab=vss}
T {cascode gate reference} 990 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RNK model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1200 1370 0 0 {name=l151 lab=nk}
C {lab_pin.sym} 1200 1430 0 0 {name=l152 lab=vss}
T {drop sets the sink VDS} 1230 1440 0 0 0.15 0.15 {}
T {reference} -40 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1570 0 0 {name=l153 lab=pg}
C {lab_pin.sym} -20 1600 0 0 {name=l154 lab=qbi}
C {lab_pin.sym} 20 1630 0 0 {name=l155 lab=eb}
C {lab_pin.sym} 20 1600 0 0 {name=l156 lab=vss}
T {reference from qbias} 30 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=RB model=rppd spiceprefix=X w=1e-6 l=25.6e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 240 1570 0 0 {name=l157 lab=eb}
C {lab_pin.sym} 240 1630 0 0 {name=l158 lab=vss}
T {6.7 kohm sets 46 uA for K_PD} 270 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1600 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
C {lab_pin.sym} 500 1630 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 460 1600 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 500 1570 0 0 {name=l161 lab=vcc}
C {lab_pin.sym} 500 1600 0 0 {name=l162 lab=vcc}
T {reference diode} 510 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=MPT model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
C {lab_pin.sym} 740 1630 0 0 {name=l163 lab=gt}
C {lab_pin.sym} 700 1600 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 740 1570 0 0 {name=l165 lab=vcc}
C {lab_pin.sym} 740 1600 0 0 {name=l166 lab=vcc}
T {reference to the tail diode} 750 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MNT model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 980 1570 0 0 {name=l167 lab=gt}
C {lab_pin.sym} 940 1600 0 0 {name=l168 lab=gt}
C {lab_pin.sym} 980 1630 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l170 lab=vss}
T {tail diode, tails are 3x} 990 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l171 lab=gt}
C {lab_pin.sym} 1180 1600 0 0 {name=l172 lab=pd_en_b}
C {lab_pin.sym} 1220 1630 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l174 lab=vss}
T {wide, holds tails off at 110 C} 1230 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPN model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1830 0 0 {name=l175 lab=gn}
C {lab_pin.sym} -20 1800 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=vcc}
C {lab_pin.sym} 20 1800 0 0 {name=l178 lab=vcc}
T {reference to the pump diode} 30 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1800 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l179 lab=gn}
C {lab_pin.sym} 220 1800 0 0 {name=l180 lab=gn}
C {lab_pin.sym} 260 1830 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 260 1800 0 0 {name=l182 lab=vss}
T {pump reference diode} 270 1840 0 0 0.15 0.15 {}
T {acquisition pump} -40 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
C {lab_pin.sym} 20 2030 0 0 {name=l183 lab=xa}
C {lab_pin.sym} -20 2000 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 20 1970 0 0 {name=l185 lab=vcc}
C {lab_pin.sym} 20 2000 0 0 {name=l186 lab=vcc}
T {one fifth, about 10 uA up} 30 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2000 0 0 {name=MSU model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 260 2030 0 0 {name=l187 lab=ctrl}
C {lab_pin.sym} 220 2000 0 0 {name=l188 lab=up_b}
C {lab_pin.sym} 260 1970 0 0 {name=l189 lab=xa}
C {lab_pin.sym} 260 2000 0 0 {name=l190 lab=vcc}
T {up switch} 270 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2000 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 500 1970 0 0 {name=l191 lab=xd}
C {lab_pin.sym} 460 2000 0 0 {name=l192 lab=gn}
C {lab_pin.sym} 500 2030 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 500 2000 0 0 {name=l194 lab=vss}
T {one fifth, about 10 uA down} 510 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2000 0 0 {name=MSD model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 740 1970 0 0 {name=l195 lab=ctrl}
C {lab_pin.sym} 700 2000 0 0 {name=l196 lab=acq_dn}
C {lab_pin.sym} 740 2030 0 0 {name=l197 lab=xd}
C {lab_pin.sym} 740 2000 0 0 {name=l198 lab=vss}
T {down switch} 750 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2000 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
C {lab_pin.sym} 980 2030 0 0 {name=l199 lab=up_b}
C {lab_pin.sym} 940 2000 0 0 {name=l200 lab=pg}
C {lab_pin.sym} 980 1970 0 0 {name=l201 lab=vcc}
C {lab_pin.sym} 980 2000 0 0 {name=l202 lab=vcc}
T {shifter load} 990 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MNL model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l203 lab=up_b}
C {lab_pin.sym} 1180 2000 0 0 {name=l204 lab=acq_up}
C {lab_pin.sym} 1220 2030 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l206 lab=vss}
T {shifts acq_up to the vcc domain} 1230 2040 0 0 0.15 0.15 {}
T {enable inverter} -40 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2230 0 0 {name=l207 lab=pd_en_b}
C {lab_pin.sym} -20 2200 0 0 {name=l208 lab=pd_en}
C {lab_pin.sym} 20 2170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l210 lab=vdd}
T {pd_en_b for the tail shunt} 30 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2200 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l211 lab=pd_en_b}
C {lab_pin.sym} 220 2200 0 0 {name=l212 lab=pd_en}
C {lab_pin.sym} 260 2230 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 260 2200 0 0 {name=l214 lab=vss}
T {wire loads} -40 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2370 0 0 {name=l215 lab=bpp}
C {lab_pin.sym} 0 2430 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 240 2370 0 0 {name=l217 lab=bpn}
C {lab_pin.sym} 240 2430 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2400 0 0 {name=CW3 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 480 2370 0 0 {name=l219 lab=brp}
C {lab_pin.sym} 480 2430 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=CW4 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 720 2370 0 0 {name=l221 lab=brn}
C {lab_pin.sym} 720 2430 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CW5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 960 2370 0 0 {name=l223 lab=ep}
C {lab_pin.sym} 960 2430 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW6 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1200 2370 0 0 {name=l225 lab=er}
C {lab_pin.sym} 1200 2430 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2570 0 0 {name=l227 lab=na}
C {lab_pin.sym} 0 2630 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2600 0 0 {name=CW8 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 240 2570 0 0 {name=l229 lab=nb}
C {lab_pin.sym} 240 2630 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2600 0 0 {name=CW9 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 480 2570 0 0 {name=l231 lab=ctrl}
C {lab_pin.sym} 480 2630 0 0 {name=l232 lab=vss}
