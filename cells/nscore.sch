v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=comp_clk}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=share_top}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=share_c3}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=hold}
C {devices/opin.sym} -200 -280 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -200 -320 0 0 {name=p9 lab=outn}
C {devices/iopin.sym} -200 -360 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -200 -400 0 0 {name=p11 lab=vddd}
C {devices/iopin.sym} -200 -440 0 0 {name=p12 lab=vss}
T {comparator and integrator} 100 -180 0 0 0.4 0.4 {}
C {comparator.sym} 200 -180 0 0 {name=xcomp}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l2 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l3 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l5 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l9 sig_type=std_logic lab=vss}
T {StrongARM with integrator pair} 140 -130 0 0 0.2 0.2 {}
C {integrator.sym} 600 -180 0 0 {name=xint}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l10 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l11 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 680 -140 0 1 {name=l12 sig_type=std_logic lab=c3_p}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l13 sig_type=std_logic lab=c3_n}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l15 sig_type=std_logic lab=share_top}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l16 sig_type=std_logic lab=share_c3}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l18 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
T {C2, C3 and their switches} 540 -130 0 0 0.2 0.2 {}
