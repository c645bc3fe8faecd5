v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=top_p}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=top_n}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=c3_p}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=c3_n}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=comp_clk}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -200 -320 0 0 {name=p9 lab=vss}
T {clock buffer} 100 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MCK1n
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l1 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l2 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
T {local input inverter} 140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=MCK1p
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l5 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l6 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MCK2n
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l9 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l10 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives tail and four resets} 740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=MCK2p
L=0.15
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l13 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l14 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {tail} 100 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -620 0 0 {name=MTAIL
L=0.15
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sets decision speed against energy} 140 -570 0 0 0.2 0.2 {}
T {main pair} 100 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1060 0 0 {name=MMP
L=0.7
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l22 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Longer than the unit finger, because the
larger kick on C3 lowers the integrator pair's
share of the tail and g with it.} 140 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1060 0 0 {name=MMN
L=0.7
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1090 0 1 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -1060 0 0 {name=l26 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -1060 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror of MMP} 440 -1010 0 0 0.2 0.2 {}
T {integrator pair, p branch} 100 -1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1500 0 0 {name=MIP1
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1530 0 1 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 -1500 0 0 {name=l30 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 220 -1470 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -1500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Four times the old gate area halves the offset
that g carries from this pair to the main input.} 140 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1500 0 0 {name=MIP2
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1530 0 1 {name=l33 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 480 -1500 0 0 {name=l34 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 520 -1470 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -1500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1500 0 0 {name=MIP3
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1530 0 1 {name=l37 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 -1500 0 0 {name=l38 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 820 -1470 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -1500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1500 0 0 {name=MIP4
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1530 0 1 {name=l41 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 -1500 0 0 {name=l42 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1120 -1470 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -1500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1500 0 0 {name=MIP5
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1530 0 1 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1380 -1500 0 0 {name=l46 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1420 -1470 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -1500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1500 0 0 {name=MIP6
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1530 0 1 {name=l49 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1680 -1500 0 0 {name=l50 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1720 -1470 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 -1500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1500 0 0 {name=MIP7
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1530 0 1 {name=l53 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 -1500 0 0 {name=l54 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 2020 -1470 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -1500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1500 0 0 {name=MIP8
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1530 0 1 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2280 -1500 0 0 {name=l58 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 2320 -1470 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 -1500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1760 0 0 {name=MIP9
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1790 0 1 {name=l61 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 -1760 0 0 {name=l62 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 220 -1730 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -1760 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1760 0 0 {name=MIP10
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1790 0 1 {name=l65 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 480 -1760 0 0 {name=l66 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 520 -1730 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -1760 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1760 0 0 {name=MIP11
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1790 0 1 {name=l69 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 -1760 0 0 {name=l70 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 820 -1730 0 1 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -1760 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1760 0 0 {name=MIP12
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1790 0 1 {name=l73 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 -1760 0 0 {name=l74 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1120 -1730 0 1 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -1760 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1760 0 0 {name=MIP13
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1790 0 1 {name=l77 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1380 -1760 0 0 {name=l78 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1420 -1730 0 1 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -1760 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1760 0 0 {name=MIP14
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1790 0 1 {name=l81 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1680 -1760 0 0 {name=l82 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 1720 -1730 0 1 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 -1760 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1760 0 0 {name=MIP15
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1790 0 1 {name=l85 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 -1760 0 0 {name=l86 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 2020 -1730 0 1 {name=l87 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -1760 0 1 {name=l88 sig_type=std_logic lab=vss}
T {integrator pair, n branch} 100 -2200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2200 0 0 {name=MIN1
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -2230 0 1 {name=l89 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 -2200 0 0 {name=l90 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 220 -2170 0 1 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -2200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {unit finger, count sets g} 140 -2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -2200 0 0 {name=MIN2
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -2230 0 1 {name=l93 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -2200 0 0 {name=l94 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 520 -2170 0 1 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -2200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -2200 0 0 {name=MIN3
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -2230 0 1 {name=l97 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 780 -2200 0 0 {name=l98 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 820 -2170 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -2200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -2200 0 0 {name=MIN4
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -2230 0 1 {name=l101 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 -2200 0 0 {name=l102 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1120 -2170 0 1 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -2200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -2200 0 0 {name=MIN5
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -2230 0 1 {name=l105 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 -2200 0 0 {name=l106 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1420 -2170 0 1 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -2200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -2200 0 0 {name=MIN6
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -2230 0 1 {name=l109 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1680 -2200 0 0 {name=l110 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1720 -2170 0 1 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 -2200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -2200 0 0 {name=MIN7
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -2230 0 1 {name=l113 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1980 -2200 0 0 {name=l114 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 2020 -2170 0 1 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -2200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -2200 0 0 {name=MIN8
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -2230 0 1 {name=l117 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2280 -2200 0 0 {name=l118 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 2320 -2170 0 1 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 -2200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2460 0 0 {name=MIN9
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -2490 0 1 {name=l121 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 -2460 0 0 {name=l122 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 220 -2430 0 1 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -2460 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -2460 0 0 {name=MIN10
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -2490 0 1 {name=l125 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -2460 0 0 {name=l126 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 520 -2430 0 1 {name=l127 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -2460 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -2460 0 0 {name=MIN11
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -2490 0 1 {name=l129 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 780 -2460 0 0 {name=l130 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 820 -2430 0 1 {name=l131 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -2460 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -2460 0 0 {name=MIN12
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -2490 0 1 {name=l133 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 -2460 0 0 {name=l134 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1120 -2430 0 1 {name=l135 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -2460 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -2460 0 0 {name=MIN13
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -2490 0 1 {name=l137 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 -2460 0 0 {name=l138 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1420 -2430 0 1 {name=l139 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -2460 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -2460 0 0 {name=MIN14
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -2490 0 1 {name=l141 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1680 -2460 0 0 {name=l142 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 1720 -2430 0 1 {name=l143 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 -2460 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -2460 0 0 {name=MIN15
L=0.6
W=2.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -2490 0 1 {name=l145 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1980 -2460 0 0 {name=l146 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 2020 -2430 0 1 {name=l147 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -2460 0 1 {name=l148 sig_type=std_logic lab=vss}
T {latch} 100 -2900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2900 0 0 {name=MLNP
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -2930 0 1 {name=l149 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 180 -2900 0 0 {name=l150 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 220 -2870 0 1 {name=l151 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 -2900 0 1 {name=l152 sig_type=std_logic lab=vss}
T {regeneration gm} 140 -2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -2900 0 0 {name=MLNN
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -2930 0 1 {name=l153 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 480 -2900 0 0 {name=l154 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 520 -2870 0 1 {name=l155 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 520 -2900 0 1 {name=l156 sig_type=std_logic lab=vss}
T {regeneration gm} 440 -2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -2900 0 0 {name=MLPP
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -2870 0 1 {name=l157 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 780 -2900 0 0 {name=l158 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 -2930 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 -2900 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {regeneration gm} 740 -2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -2900 0 0 {name=MLPN
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -2870 0 1 {name=l161 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1080 -2900 0 0 {name=l162 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1120 -2930 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -2900 0 1 {name=l164 sig_type=std_logic lab=vdda}
T {regeneration gm} 1040 -2850 0 0 0.2 0.2 {}
T {reset} 100 -3340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -3340 0 0 {name=MRLP
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -3310 0 1 {name=l165 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 180 -3340 0 0 {name=l166 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 -3370 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -3340 0 1 {name=l168 sig_type=std_logic lab=vdda}
T {resets within the low half} 140 -3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -3340 0 0 {name=MRLN
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -3310 0 1 {name=l169 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 480 -3340 0 0 {name=l170 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 520 -3370 0 1 {name=l171 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 -3340 0 1 {name=l172 sig_type=std_logic lab=vdda}
T {resets within the low half} 440 -3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -3340 0 0 {name=MRXP
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -3310 0 1 {name=l173 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 -3340 0 0 {name=l174 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 820 -3370 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 -3340 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {clears the integration node} 740 -3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -3340 0 0 {name=MRXN
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -3310 0 1 {name=l177 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 -3340 0 0 {name=l178 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1120 -3370 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -3340 0 1 {name=l180 sig_type=std_logic lab=vdda}
T {clears the integration node} 1040 -3290 0 0 0.2 0.2 {}
T {output buffers} 100 -3780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -3780 0 0 {name=MBP1n
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -3810 0 1 {name=l181 sig_type=std_logic lab=lp_n}
C {devices/lab_pin.sym} 180 -3780 0 0 {name=l182 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 220 -3750 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -3780 0 1 {name=l184 sig_type=std_logic lab=vss}
T {small, equal latch loads} 140 -3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -3780 0 0 {name=MBP1p
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -3750 0 1 {name=l185 sig_type=std_logic lab=lp_n}
C {devices/lab_pin.sym} 480 -3780 0 0 {name=l186 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 520 -3810 0 1 {name=l187 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 -3780 0 1 {name=l188 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -3780 0 0 {name=MBN1n
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -3810 0 1 {name=l189 sig_type=std_logic lab=ln_n}
C {devices/lab_pin.sym} 780 -3780 0 0 {name=l190 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 -3750 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -3780 0 1 {name=l192 sig_type=std_logic lab=vss}
T {small, equal latch loads} 740 -3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -3780 0 0 {name=MBN1p
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -3750 0 1 {name=l193 sig_type=std_logic lab=ln_n}
C {devices/lab_pin.sym} 1080 -3780 0 0 {name=l194 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1120 -3810 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -3780 0 1 {name=l196 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -3780 0 0 {name=MBP2n
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -3810 0 1 {name=l197 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -3780 0 0 {name=l198 sig_type=std_logic lab=lp_n}
C {devices/lab_pin.sym} 1420 -3750 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -3780 0 1 {name=l200 sig_type=std_logic lab=vss}
T {drives the SR latch} 1340 -3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -3780 0 0 {name=MBP2p
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -3750 0 1 {name=l201 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 -3780 0 0 {name=l202 sig_type=std_logic lab=lp_n}
C {devices/lab_pin.sym} 1720 -3810 0 1 {name=l203 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 -3780 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -3780 0 0 {name=MBN2n
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -3810 0 1 {name=l205 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 -3780 0 0 {name=l206 sig_type=std_logic lab=ln_n}
C {devices/lab_pin.sym} 2020 -3750 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -3780 0 1 {name=l208 sig_type=std_logic lab=vss}
T {drives the SR latch} 1940 -3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -3780 0 0 {name=MBN2p
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -3750 0 1 {name=l209 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2280 -3780 0 0 {name=l210 sig_type=std_logic lab=ln_n}
C {devices/lab_pin.sym} 2320 -3810 0 1 {name=l211 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 -3780 0 1 {name=l212 sig_type=std_logic lab=vdda}
