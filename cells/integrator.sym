v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
L 4 -80 0 -60 0 {}
T {share_top} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {share_c3} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {hold} -55 34 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {top_p} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {top_n} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {c3_p} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {c3_n} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {vcm} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
T {vddd} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {vss} 55 114 0 1 0.2 0.2 {}
T {integrator} -55 -40 0 0 0.25 0.25 {}
T {@name} -55 145 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=top_p dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=top_n dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=c3_p dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=c3_n dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vcm dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=share_top dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=share_c3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=in}
B 5 77.5 97.5 82.5 102.5 {name=vddd dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
