v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=set_n}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=reset_n}
C {devices/opin.sym} -200 -80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 -120 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {cross-coupled NAND pair} 100 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MSQn0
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
C {devices/lab_pin.sym} 220 -210 0 1 {name=l1 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l2 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l3 sig_type=std_logic lab=MSQ_s0}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
T {flips well within 2 ns} 140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=MSQn1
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
C {devices/lab_pin.sym} 520 -210 0 1 {name=l5 sig_type=std_logic lab=MSQ_s0}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l6 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MSQp0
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
C {devices/lab_pin.sym} 820 -150 0 1 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l10 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=MSQp1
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
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l13 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l14 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MSQNn0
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
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l17 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l18 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l19 sig_type=std_logic lab=MSQN_s0}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
T {flips well within 2 ns} 1340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MSQNn1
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
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l21 sig_type=std_logic lab=MSQN_s0}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l22 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=MSQNp0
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
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l25 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l26 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -180 0 0 {name=MSQNp1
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
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l29 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=l30 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l32 sig_type=std_logic lab=vdda}
