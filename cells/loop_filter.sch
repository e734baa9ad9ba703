v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* loop_filter.sch : series R and C with a small shunt
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ctrl}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
T {series zero} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 model=rsil spiceprefix=X w=1e-6 l=496.3e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
T {3.3 kohm sets the zero and damping} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=vss}
T {one of four 5 pF units} 270 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=zero}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=vss}
T {one of four 5 pF units} 510 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=vss}
T {one of four 5 pF units} 750 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=zero}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=vss}
T {one of four 5 pF units} 990 40 0 0 0.15 0.15 {}
T {ripple shunt} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C5 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 lab=ctrl}
C {lab_pin.sym} 0 230 0 0 {name=l12 lab=vss}
T {0.25 pF ripple shunt} 30 240 0 0 0.15 0.15 {}
