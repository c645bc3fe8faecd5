v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler} -400 -800 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -600 -660 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -600 -620 0 0 {name=p3 lab=vrefp}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -600 -540 0 0 {name=p5 lab=samp}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vs_p}
C {devices/iopin.sym} -600 -460 0 0 {name=p7 lab=vs_n}
C {devices/iopin.sym} -600 -420 0 0 {name=p8 lab=top_p}
C {devices/iopin.sym} -600 -380 0 0 {name=p9 lab=top_n}
C {devices/iopin.sym} -600 -340 0 0 {name=p10 lab=vcm}
C {devices/opin.sym} -600 -300 0 0 {name=p11 lab=samp_top}
C {devices/opin.sym} -600 -260 0 0 {name=p12 lab=samp_late}
C {devices/iopin.sym} -600 -220 0 0 {name=p13 lab=vdda}
C {devices/iopin.sym} -600 -180 0 0 {name=p14 lab=vss}
T {samp input buffers} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MSampInp
L=0.15
W=2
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
C {devices/lab_pin.sym} 20 -670 0 0 {name=l1 sig_type=std_logic lab=samp_b}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=samp}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {one load for the logic bridge} 40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MSampInn
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=samp_b}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=samp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MTopOnp
L=0.15
W=4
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
C {devices/lab_pin.sym} 320 -670 0 0 {name=l9 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l10 sig_type=std_logic lab=samp_b}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {drives 2 x 8 um top-switch gates, the samp_top_b inverter, the delay chain and both cdac inputs} 340 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MTopOnn
L=0.15
W=2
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
C {devices/lab_pin.sym} 320 -630 0 0 {name=l13 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l14 sig_type=std_logic lab=samp_b}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MTopOffp
L=0.15
W=4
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
C {devices/lab_pin.sym} 620 -670 0 0 {name=l17 sig_type=std_logic lab=samp_top_b}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l18 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {drives 2 x 8 um LVT PMOS gates, about 50 fF} 640 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MTopOffn
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 -630 0 0 {name=l21 sig_type=std_logic lab=samp_top_b}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l22 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {samp_late delay} 0 -460 0 0 0.3 0.3 {}
T {Long-channel stages hold samp_late 1 ns behind samp_top even at ff_hot, so the bottom plates never move before the top plates float.} 0 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MDelay1p
L=1.0
W=0.42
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
C {devices/lab_pin.sym} 20 -310 0 0 {name=l25 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l26 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {L = 1.0 sets the delay} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MDelay1n
L=1.0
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
C {devices/lab_pin.sym} 20 -270 0 0 {name=l29 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l30 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MDelay2p
L=1.0
W=0.42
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
C {devices/lab_pin.sym} 320 -310 0 0 {name=l33 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l34 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MDelay2n
L=1.0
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
C {devices/lab_pin.sym} 320 -270 0 0 {name=l37 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l38 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=MDelay3p
L=1.0
W=0.42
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
C {devices/lab_pin.sym} 620 -310 0 0 {name=l41 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l42 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MDelay3n
L=1.0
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
C {devices/lab_pin.sym} 620 -270 0 0 {name=l45 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l46 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=MLateMidp
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -310 0 0 {name=l49 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l50 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {sharpens the slow edge} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MLateMidn
L=0.15
W=1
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
C {devices/lab_pin.sym} 920 -270 0 0 {name=l53 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l54 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=MLateOffp
L=0.15
W=16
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
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l57 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l58 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {drives 2 x 48 um LVT PMOS gates} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MLateOffn
L=0.15
W=8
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
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l61 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l62 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=MLateOnp
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l65 sig_type=std_logic lab=samp_late}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l66 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {drives 2 x 48 um NMOS gates and 18 bit cells} 1540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MLateOnn
L=0.15
W=4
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
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l69 sig_type=std_logic lab=samp_late}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l70 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l72 sig_type=std_logic lab=vss}
T {input transmission gates} 0 -100 0 0 0.3 0.3 {}
T {LVT devices carry the mid-rail input at ss_cold and 1.71 V, where standard ones leave a dead band.} 0 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MInPn
L=0.15
W=48
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l73 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l74 sig_type=std_logic lab=samp_late}
C {devices/lab_pin.sym} 20 30 0 0 {name=l75 sig_type=std_logic lab=vs_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {about 350 Ohm at 0.9 V, ss_cold, for a 2.5 ns time constant} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MInPp
L=0.35
W=48
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l77 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l78 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l79 sig_type=std_logic lab=vs_p}
C {devices/lab_pin.sym} 220 0 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MInNn
L=0.15
W=48
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l81 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l82 sig_type=std_logic lab=samp_late}
C {devices/lab_pin.sym} 520 30 0 0 {name=l83 sig_type=std_logic lab=vs_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l84 sig_type=std_logic lab=vss}
T {same as InP} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MInNp
L=0.35
W=48
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 0 {name=l85 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l86 sig_type=std_logic lab=samp_late_b}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l87 sig_type=std_logic lab=vs_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {top-plate switches} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MTopPn
L=0.15
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 0 {name=l89 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} -20 240 0 0 {name=l90 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 20 270 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 240 0 0 {name=l92 sig_type=std_logic lab=vss}
T {settles the top plate to 1/16 LSB 32 ns into the 50 ns sample at ss_cold, and no wider, since its channel charge comes from vcm every frame} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=MTopPp
L=0.35
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l93 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 180 240 0 0 {name=l94 sig_type=std_logic lab=samp_top_b}
C {devices/lab_pin.sym} 220 210 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 240 0 0 {name=l96 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 240 0 0 {name=MTopNn
L=0.15
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 210 0 0 {name=l97 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 480 240 0 0 {name=l98 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} 520 270 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 240 0 0 {name=l100 sig_type=std_logic lab=vss}
T {same as TopP} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 240 0 0 {name=MTopNp
L=0.35
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 0 {name=l101 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 680 240 0 0 {name=l102 sig_type=std_logic lab=samp_top_b}
C {devices/lab_pin.sym} 720 210 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 240 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {vcm divider and decoupling} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RDiv0
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l105 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 530 0 0 {name=l106 sig_type=std_logic lab=divider_p1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l107 sig_type=std_logic lab=vss}
T {8 x 96 um, 1.17 uA at tt and 1.36 uA at most, with low resistors at -40 C, against the 1.5 uA budget} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RDiv1
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l108 sig_type=std_logic lab=divider_p1}
C {devices/lab_pin.sym} 200 530 0 0 {name=l109 sig_type=std_logic lab=divider_p2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RDiv2
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l111 sig_type=std_logic lab=divider_p2}
C {devices/lab_pin.sym} 400 530 0 0 {name=l112 sig_type=std_logic lab=divider_p3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RDiv3
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l114 sig_type=std_logic lab=divider_p3}
C {devices/lab_pin.sym} 600 530 0 0 {name=l115 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RDiv4
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 530 0 0 {name=l118 sig_type=std_logic lab=divider_n1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RDiv5
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l120 sig_type=std_logic lab=divider_n1}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l121 sig_type=std_logic lab=divider_n2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RDiv6
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l123 sig_type=std_logic lab=divider_n2}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l124 sig_type=std_logic lab=divider_n3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RDiv7
W=0.35
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l126 sig_type=std_logic lab=divider_n3}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l127 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CDecouple0 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l129 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 730 0 0 {name=l130 sig_type=std_logic lab=vss}
T {16 x 1.25 pF keeps the dip at each conversion start near 1 mV at ss_cold} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CDecouple1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l131 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 730 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CDecouple2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 730 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CDecouple3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l135 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 730 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CDecouple4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l200 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 730 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CDecouple5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l202 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CDecouple6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l204 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CDecouple7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l206 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=CDecouple8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l208 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CDecouple9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l210 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CDecouple10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l212 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 830 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CDecouple11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l214 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 830 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CDecouple12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l216 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 830 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CDecouple13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l218 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CDecouple14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l220 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 830 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CDecouple15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l222 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l223 sig_type=std_logic lab=vss}
T {estimated wire loads} 0 860 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 960 0 0 {name=CWireVsP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 930 0 0 {name=l137 sig_type=std_logic lab=vs_p}
C {devices/lab_pin.sym} 0 990 0 0 {name=l138 sig_type=std_logic lab=vss}
T {vs_p bus to 9 bit cells, estimate} 40 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 960 0 0 {name=CWireVsN
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 930 0 0 {name=l139 sig_type=std_logic lab=vs_n}
C {devices/lab_pin.sym} 250 990 0 0 {name=l140 sig_type=std_logic lab=vss}
T {vs_n bus, estimate} 290 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 960 0 0 {name=CWireTopP
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 930 0 0 {name=l141 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 500 990 0 0 {name=l142 sig_type=std_logic lab=vss}
T {top_p route to the switch, estimate} 540 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 960 0 0 {name=CWireTopN
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 930 0 0 {name=l143 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 750 990 0 0 {name=l144 sig_type=std_logic lab=vss}
T {top_n route, estimate} 790 980 0 0 0.2 0.2 {}
