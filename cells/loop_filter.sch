v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* loop_filter.sch : series R and C with a small shunt
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=ctrl}
C {iopin.sym} -400 160 0 1 {name=p2 lab=vss}
N -400 -240 0 -240 {lab=ctrl}
N -400 160 1000 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 -40 0 0 {name=C5 model=cap_cmim spiceprefix=X w=8e-6 l=8e-6 m=1}
N -250 -240 -250 -70 {lab=ctrl}
N -250 -10 -250 160 {lab=vss}
T {0.1 pF, as ctrl carries
0.14 pF more from vtoi
and vco_core} -380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -160 0 0 {name=R1 model=rsil spiceprefix=X w=1e-6 l=256e-6 b=0 m=1 body=vss}
N 0 -240 0 -190 {lab=ctrl}
N 0 -130 0 -70 {lab=zero}
T {1.75 kohm puts the crossing near 30 MHz, where vtoi lags about 10 degrees} 20 -210 0 0 0.2 0.2 {}
N 0 -70 1000 -70 {lab=zero}
C {lab_wire.sym} 100 -70 0 0 {name=w1 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 0 -70 0 -30 {lab=zero}
N 0 30 0 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 200 -70 200 -30 {lab=zero}
N 200 30 200 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 400 -70 400 -30 {lab=zero}
N 400 30 400 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 600 -70 600 -30 {lab=zero}
N 600 30 600 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C6 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 800 -70 800 -30 {lab=zero}
N 800 30 800 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C7 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 1000 -70 1000 -30 {lab=zero}
N 1000 30 1000 160 {lab=vss}
T {six 5 pF units, 30 pF: damping 1.5 at fast_cold} 20 90 0 0 0.2 0.2 {}
