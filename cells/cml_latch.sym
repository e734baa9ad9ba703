v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @units=4 @symname"
template="name=x1 units=4"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=d_p dir=in}
L 4 -150 -40 -130 -40 {}
T {d_p} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=d_n dir=in}
L 4 -150 -20 -130 -20 {}
T {d_n} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ck_p dir=in}
L 4 -150 0 -130 0 {}
T {ck_p} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=ck_n dir=in}
L 4 -150 20 -130 20 {}
T {ck_n} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=q_p dir=out}
L 4 130 -40 150 -40 {}
T {q_p} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=q_n dir=out}
L 4 130 -20 150 -20 {}
T {q_n} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=nbias dir=in}
L 4 -150 40 -130 40 {}
T {nbias} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vcc dir=inout}
L 7 130 0 150 0 {}
T {vcc} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 7 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
