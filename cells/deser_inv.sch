v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
deser_inv.sch : unit inverter of the deserialiser clock trees
----------------------------------------------------------------} -260 -280 0 0 0.3 0.3 {}
N 20 -170 20 -90 {lab=vdd}
N 20 -60 70 -60 {lab=vdd}
N 70 -130 70 -60 {lab=vdd}
N 20 -130 70 -130 {lab=vdd}
N 20 90 20 170 {lab=vss}
N 20 60 70 60 {lab=vss}
N 70 60 70 130 {lab=vss}
N 20 130 70 130 {lab=vss}
N 20 -30 20 30 {lab=y}
N 20 0 160 0 {lab=y}
N -60 -60 -20 -60 {lab=a}
N -60 60 -20 60 {lab=a}
N -60 -60 -60 60 {lab=a}
N -140 0 -60 0 {lab=a}
C {iopin.sym} -140 0 2 0 {name=p1 lab=a}
C {iopin.sym} 160 0 0 0 {name=p2 lab=y}
C {iopin.sym} 20 -170 3 0 {name=p3 lab=vdd}
C {iopin.sym} 20 170 1 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {3 um, three times the nMOS
for equal rise and fall} 110 -80 0 0 0.2 0.2 {}
T {1 um unit, trees scale it by m} 110 50 0 0 0.2 0.2 {}
