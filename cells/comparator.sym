v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
L 4 -80 0 -60 0 {}
T {top_p} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {top_n} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {c3_p} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {c3_n} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {comp_clk} -55 74 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {outp} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {outn} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {vdda} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.2 0.2 {}
T {comparator} -55 -40 0 0 0.25 0.25 {}
T {@name} -55 105 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=top_p dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=top_n dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=c3_p dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=c3_n dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=comp_clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vdda dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
