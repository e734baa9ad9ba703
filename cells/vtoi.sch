v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* vtoi.sch : Gm of prop - ref with acquisition pump
* ------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=prop_p}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=prop_n}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=ref_n}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=pd_en}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=acq_up}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=acq_dn}
C {opin.sym} -400 -420 0 0 {name=p8 lab=ctrl}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=qbias}
C {iopin.sym} -400 -380 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p12 lab=vss}
T {input followers and level shift} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -20 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
T {follower to the lower level} 40 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RH1 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm shift keeps pair VBC low} 40 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -20 200 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
T {0.5 mA unit sink} 40 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RS1 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm unit} 40 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=prop_p}
C {lab_pin.sym} 0 0 0 1 {name=l3 lab=vss}
N 0 30 0 70 {}
N 0 130 0 170 {}
C {lab_pin.sym} 0 170 0 1 {name=l4 lab=bpp}
C {lab_pin.sym} -40 200 0 0 {name=l5 lab=qbi}
C {lab_pin.sym} 0 200 0 1 {name=l6 lab=vss}
N 0 230 0 270 {}
C {lab_pin.sym} 0 330 0 0 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 0 70 100 70 {}
N 0 130 100 130 {}
T {bypass, five times the base load} 120 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
T {follower to the lower level} 460 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=RH2 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm shift keeps pair VBC low} 460 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
T {0.5 mA unit sink} 460 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RS2 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm unit} 460 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=prop_n}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
N 420 30 420 70 {}
N 420 130 420 170 {}
C {lab_pin.sym} 420 170 0 1 {name=l11 lab=bpn}
C {lab_pin.sym} 380 200 0 0 {name=l12 lab=qbi}
C {lab_pin.sym} 420 200 0 1 {name=l13 lab=vss}
N 420 230 420 270 {}
C {lab_pin.sym} 420 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 420 70 520 70 {}
N 420 130 520 130 {}
T {bypass, five times the base load} 540 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
T {follower to the lower level} 880 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=RH3 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm shift keeps pair VBC low} 880 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
T {0.5 mA unit sink} 880 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=RS3 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm unit} 880 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -30 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=ref_p}
C {lab_pin.sym} 840 0 0 1 {name=l17 lab=vss}
N 840 30 840 70 {}
N 840 130 840 170 {}
C {lab_pin.sym} 840 170 0 1 {name=l18 lab=brp}
C {lab_pin.sym} 800 200 0 0 {name=l19 lab=qbi}
C {lab_pin.sym} 840 200 0 1 {name=l20 lab=vss}
N 840 230 840 270 {}
C {lab_pin.sym} 840 330 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 100 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 840 70 940 70 {}
N 840 130 940 130 {}
T {bypass, five times the base load} 960 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1240 0 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
T {follower to the lower level} 1300 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 100 0 0 {name=RH4 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm shift keeps pair VBC low} 1300 112 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
T {0.5 mA unit sink} 1300 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=RS4 model=rppd spiceprefix=X w=1e-6 l=1.654e-6 b=0 m=1 body=vss}
T {500 ohm unit} 1300 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=ref_n}
C {lab_pin.sym} 1260 0 0 1 {name=l24 lab=vss}
N 1260 30 1260 70 {}
N 1260 130 1260 170 {}
C {lab_pin.sym} 1260 170 0 1 {name=l25 lab=brn}
C {lab_pin.sym} 1220 200 0 0 {name=l26 lab=qbi}
C {lab_pin.sym} 1260 200 0 1 {name=l27 lab=vss}
N 1260 230 1260 270 {}
C {lab_pin.sym} 1260 330 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 100 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 1260 70 1360 70 {}
N 1260 130 1360 130 {}
T {bypass, five times the base load} 1380 112 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RQ model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
T {2 kohm bounds BC current, op converges} 1740 12 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=CQ model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {holds the sink bases} 1740 112 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=qbias}
N 1700 30 1700 70 {}
C {lab_pin.sym} 1700 70 0 1 {name=l30 lab=qbi}
C {lab_pin.sym} 1700 130 0 0 {name=l31 lab=vss}
T {switching pairs and collector mirrors} -40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 600 0 0 {name=MA model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {four 20/1 units, long for matching} 40 612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 700 0 0 {name=MAC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode, own well} 40 712 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -20 800 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
T {prop pair switches fully} 40 812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 900 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=3}
T {3x reference, hv for the off state} 40 912 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 570 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} -40 600 0 0 {name=l33 lab=na}
N 0 600 0 570 {}
N 0 630 0 670 {}
C {lab_pin.sym} -40 700 0 0 {name=l34 lab=pcas}
N 0 700 0 670 {}
N 0 730 0 770 {}
C {lab_pin.sym} 0 770 0 1 {name=l35 lab=na}
C {lab_pin.sym} -40 800 0 0 {name=l36 lab=bpp}
C {lab_pin.sym} 0 800 0 1 {name=l37 lab=vss}
N 0 830 0 870 {}
C {lab_pin.sym} 0 930 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -40 900 0 0 {name=l39 lab=gt}
C {lab_pin.sym} 0 900 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {four 20/1 units, long for matching} 460 612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MBC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode, own well} 460 712 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
T {prop pair switches fully} 460 812 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=nb}
N 420 600 420 570 {}
N 420 630 420 670 {}
C {lab_pin.sym} 380 700 0 0 {name=l43 lab=pcas}
N 420 700 420 670 {}
N 420 730 420 770 {}
C {lab_pin.sym} 420 770 0 1 {name=l44 lab=nb}
C {lab_pin.sym} 420 830 0 0 {name=l45 lab=ep}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=bpn}
C {lab_pin.sym} 420 800 0 1 {name=l47 lab=vss}
C {sg13g2_pr/npn13G2.sym} 820 800 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
T {ref pair, collectors crossed} 880 812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 900 0 0 {name=MT2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=3}
T {3x reference, hv for the off state} 880 912 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 770 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 800 800 0 0 {name=l49 lab=brp}
C {lab_pin.sym} 840 800 0 1 {name=l50 lab=vss}
N 840 830 840 870 {}
C {lab_pin.sym} 840 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 900 0 0 {name=l52 lab=gt}
C {lab_pin.sym} 840 900 0 1 {name=l53 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 800 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
T {ref pair, collectors crossed} 1300 812 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 770 0 0 {name=l54 lab=na}
C {lab_pin.sym} 1260 830 0 0 {name=l55 lab=er}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=brn}
C {lab_pin.sym} 1260 800 0 1 {name=l57 lab=vss}
N 0 830 420 830 {}
N 840 830 1260 830 {}
C {lab_pin.sym} 840 830 0 1 {name=l58 lab=er}
T {output into ctrl} 1640 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MO model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=1}
T {1:4 source into ctrl} 1740 612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 700 0 0 {name=MOC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=1}
T {cascode holds the ratio over ctrl} 1740 712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MNOC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=1}
T {cascode holds the ratio over ctrl} 1740 812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MNO model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=1 m=1}
T {1:4 sink into ctrl} 1740 912 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 570 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1660 600 0 0 {name=l60 lab=na}
N 1700 600 1700 570 {}
N 1700 630 1700 670 {}
C {lab_pin.sym} 1660 700 0 0 {name=l61 lab=pcas}
N 1700 700 1700 670 {}
N 1700 730 1700 770 {}
C {lab_pin.sym} 1700 770 0 1 {name=l62 lab=ctrl}
C {lab_pin.sym} 1660 800 0 0 {name=l63 lab=ncas}
C {lab_pin.sym} 1700 800 0 1 {name=l64 lab=vss}
N 1700 830 1700 870 {}
C {lab_pin.sym} 1700 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 1700 900 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MBN model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {1:1 copy, so the sink divides at full current} 2160 612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 700 0 0 {name=MBNC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode} 2160 712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNDC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=4}
T {four units, same VDS as MNO} 2160 812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=1 m=4}
T {sink diode, four units, wide for low VDS} 2160 912 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 570 0 0 {name=l68 lab=vcc}
C {lab_pin.sym} 2080 600 0 0 {name=l69 lab=nb}
N 2120 600 2120 570 {}
N 2120 630 2120 670 {}
C {lab_pin.sym} 2080 700 0 0 {name=l70 lab=pcas}
N 2120 700 2120 670 {}
N 2120 730 2120 770 {}
C {lab_pin.sym} 2120 770 0 1 {name=l71 lab=nd}
C {lab_pin.sym} 2080 800 0 0 {name=l72 lab=ncas}
C {lab_pin.sym} 2120 800 0 1 {name=l73 lab=vss}
N 2120 830 2120 870 {}
C {lab_pin.sym} 2120 930 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l75 lab=nd}
C {lab_pin.sym} 2120 900 0 1 {name=l76 lab=vss}
T {reference and cascode bias} -40 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1200 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference diode} 40 1212 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -20 1300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
T {reference from qbias} 40 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RB model=rppd spiceprefix=X w=1e-6 l=25.6e-6 b=0 m=1 body=vss}
T {6.7 kohm sets 46 uA for K_PD} 40 1412 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} -40 1200 0 0 {name=l78 lab=pg}
N 0 1200 0 1170 {}
N 0 1230 0 1270 {}
C {lab_pin.sym} 0 1270 0 1 {name=l79 lab=pg}
C {lab_pin.sym} -40 1300 0 0 {name=l80 lab=qbi}
C {lab_pin.sym} 0 1300 0 1 {name=l81 lab=vss}
N 0 1330 0 1370 {}
C {lab_pin.sym} 0 1430 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPT model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference to the tail diode} 460 1212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MNT model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {tail diode, tails are 3x} 460 1312 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 380 1200 0 0 {name=l84 lab=pg}
N 420 1200 420 1170 {}
N 420 1230 420 1270 {}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=gt}
C {lab_pin.sym} 420 1330 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l87 lab=gt}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1300 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
N 420 1270 840 1270 {}
C {lab_pin.sym} 800 1300 0 0 {name=l89 lab=pd_en_b}
C {lab_pin.sym} 840 1330 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 840 1300 0 1 {name=l91 lab=vss}
T {wide, holds tails off at 110 C} 880 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1200 0 0 {name=MPN model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference to the pump diode} 1300 1212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1300 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {pump reference diode} 1300 1312 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1170 0 0 {name=l92 lab=vcc}
C {lab_pin.sym} 1220 1200 0 0 {name=l93 lab=pg}
N 1260 1200 1260 1170 {}
N 1260 1230 1260 1270 {}
C {lab_pin.sym} 1260 1270 0 1 {name=l94 lab=gn}
C {lab_pin.sym} 1260 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l96 lab=gn}
C {lab_pin.sym} 1260 1300 0 1 {name=l97 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 1200 0 0 {name=RPK model=rppd spiceprefix=X w=1e-6 l=26.6e-6 b=0 m=1 body=vss}
T {drop sets the mirror VSD} 1740 1212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MPK model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
T {cascode gate reference} 1740 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=MNK2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {reference copy} 1740 1412 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1170 0 0 {name=l98 lab=vcc}
N 1700 1230 1700 1270 {}
C {lab_pin.sym} 1660 1300 0 0 {name=l99 lab=pcas}
N 1700 1300 1700 1270 {}
N 1700 1330 1700 1370 {}
C {lab_pin.sym} 1700 1370 0 1 {name=l100 lab=pcas}
C {lab_pin.sym} 1700 1430 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1660 1400 0 0 {name=l102 lab=gn}
C {lab_pin.sym} 1700 1400 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MPK2 model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference copy} 2160 1212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MNK model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
T {cascode gate reference} 2160 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 1400 0 0 {name=RNK model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
T {drop sets the sink VDS} 2160 1412 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1170 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 2080 1200 0 0 {name=l105 lab=pg}
N 2120 1200 2120 1170 {}
N 2120 1230 2120 1270 {}
C {lab_pin.sym} 2120 1270 0 1 {name=l106 lab=ncas}
C {lab_pin.sym} 2080 1300 0 0 {name=l107 lab=ncas}
C {lab_pin.sym} 2120 1300 0 1 {name=l108 lab=vss}
N 2120 1330 2120 1370 {}
C {lab_pin.sym} 2120 1430 0 0 {name=l109 lab=vss}
T {acquisition pump and hold} -40 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1800 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {one fifth, about 10 uA up} 40 1812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1900 0 0 {name=MSU model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {up switch} 40 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 2000 0 0 {name=MSD model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {down switch} 40 2012 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 2100 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {one fifth, about 10 uA down} 40 2112 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1770 0 0 {name=l110 lab=vcc}
C {lab_pin.sym} -40 1800 0 0 {name=l111 lab=pg}
N 0 1800 0 1770 {}
N 0 1830 0 1870 {}
C {lab_pin.sym} -40 1900 0 0 {name=l112 lab=up_b}
C {lab_pin.sym} 0 1900 0 1 {name=l113 lab=vcc}
N 0 1930 0 1970 {}
C {lab_pin.sym} 0 1970 0 1 {name=l114 lab=ctrl}
C {lab_pin.sym} -40 2000 0 0 {name=l115 lab=acq_dn}
C {lab_pin.sym} 0 2000 0 1 {name=l116 lab=vss}
N 0 2030 0 2070 {}
C {lab_pin.sym} 0 2130 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -40 2100 0 0 {name=l118 lab=gn}
C {lab_pin.sym} 0 2100 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {shifter load} 460 1812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=MNL model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {shifts acq_up to the vcc domain} 460 1912 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 0 {name=l120 lab=vcc}
C {lab_pin.sym} 380 1800 0 0 {name=l121 lab=pg}
N 420 1800 420 1770 {}
N 420 1830 420 1870 {}
C {lab_pin.sym} 420 1870 0 1 {name=l122 lab=up_b}
C {lab_pin.sym} 420 1930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 380 1900 0 0 {name=l124 lab=acq_up}
C {lab_pin.sym} 420 1900 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1800 0 0 {name=MPH model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {pump-sized load, low only when both are high} 880 1812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1900 0 0 {name=MNH1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {acq_up leg of the nand} 880 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2000 0 0 {name=MNH2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {acq_dn leg of the nand} 880 2012 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1770 0 0 {name=l126 lab=vcc}
C {lab_pin.sym} 800 1800 0 0 {name=l127 lab=pg}
N 840 1800 840 1770 {}
N 840 1830 840 1870 {}
C {lab_pin.sym} 840 1870 0 1 {name=l128 lab=hold_b}
C {lab_pin.sym} 800 1900 0 0 {name=l129 lab=acq_up}
C {lab_pin.sym} 840 1900 0 1 {name=l130 lab=vss}
N 840 1930 840 1970 {}
C {lab_pin.sym} 840 2030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 800 2000 0 0 {name=l132 lab=acq_dn}
C {lab_pin.sym} 840 2000 0 1 {name=l133 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=RHD1 model=rppd spiceprefix=X w=4e-6 l=108e-6 b=0 m=1 body=vss}
T {0.44 vcc, middle of every band's tuning} 1300 1812 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1900 0 0 {name=RHD2 model=rppd spiceprefix=X w=4e-6 l=85e-6 b=0 m=1 body=vss}
T {about 0.2 mA, so ctrl settles in 0.1 us} 1300 1912 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1770 0 0 {name=l134 lab=vcc}
N 1260 1830 1260 1870 {}
C {lab_pin.sym} 1260 1930 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1900 0 0 {name=CHD model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 1260 1870 1500 1870 {}
C {lab_pin.sym} 1500 1930 0 0 {name=l136 lab=vss}
T {holds the tap while the switch closes} 1520 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1900 0 0 {name=MHS model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {thick pMOS, well at vcc, pA when off} 1740 1912 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1870 0 0 {name=l137 lab=hmid}
C {lab_pin.sym} 1700 1930 0 0 {name=l138 lab=ctrl}
C {lab_pin.sym} 1660 1900 0 0 {name=l139 lab=hold_b}
C {lab_pin.sym} 1700 1900 0 1 {name=l140 lab=vcc}
N 1500 1870 1720 1870 {}
T {enable inverter} 2080 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pd_en_b for the tail shunt} 2160 1812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2120 1770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2080 1800 0 0 {name=l142 lab=pd_en}
N 2120 1800 2120 1770 {}
N 2120 1830 2120 1870 {}
C {lab_pin.sym} 2120 1870 0 1 {name=l143 lab=pd_en_b}
C {lab_pin.sym} 2120 1930 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2080 1900 0 0 {name=l145 lab=pd_en}
C {lab_pin.sym} 2120 1900 0 1 {name=l146 lab=vss}
T {wire loads} -40 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2270 0 0 {name=l147 lab=bpp}
C {lab_pin.sym} 0 2330 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2300 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 160 2270 0 0 {name=l149 lab=bpn}
C {lab_pin.sym} 160 2330 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2300 0 0 {name=CW3 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 320 2270 0 0 {name=l151 lab=brp}
C {lab_pin.sym} 320 2330 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2300 0 0 {name=CW4 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 480 2270 0 0 {name=l153 lab=brn}
C {lab_pin.sym} 480 2330 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2300 0 0 {name=CW5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 640 2270 0 0 {name=l155 lab=ep}
C {lab_pin.sym} 640 2330 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2300 0 0 {name=CW6 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 800 2270 0 0 {name=l157 lab=er}
C {lab_pin.sym} 800 2330 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2300 0 0 {name=CW7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 960 2270 0 0 {name=l159 lab=na}
C {lab_pin.sym} 960 2330 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2300 0 0 {name=CW8 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1120 2270 0 0 {name=l161 lab=nb}
C {lab_pin.sym} 1120 2330 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2300 0 0 {name=CW9 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1280 2270 0 0 {name=l163 lab=ctrl}
C {lab_pin.sym} 1280 2330 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2000 0 0 {name=MHI model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {pump-sized load, high while holding} 1460 2012 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1970 0 0 {name=l165 lab=vcc}
C {lab_pin.sym} 1380 2000 0 0 {name=l166 lab=pg}
C {lab_pin.sym} 1420 2000 0 1 {name=l167 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2100 0 0 {name=MNHI model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {hold for the nMOS switch} 1460 2112 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 2100 0 0 {name=l168 lab=hold_b}
C {lab_pin.sym} 1420 2100 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1420 2130 0 0 {name=l170 lab=vss}
N 1420 2030 1420 2070 {}
C {lab_pin.sym} 1420 2050 0 1 {name=l171 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2080 0 0 {name=MHN model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
T {nMOS passes the tap, the pMOS alone is weak there} 1740 2092 0 0 0.15 0.15 {}
N 1700 1930 1700 2050 {}
C {lab_pin.sym} 1660 2080 0 0 {name=l172 lab=hold}
C {lab_pin.sym} 1700 2080 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1700 2110 0 0 {name=l174 lab=hmid}
