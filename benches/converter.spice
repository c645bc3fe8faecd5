* Converter bench surroundings

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* references from a low source impedance with decoupling
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 5
crefp vrefp 0 100p
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 5
crefn vrefn 0 100p

* 20 MHz clock with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_source clk 50

* reset released between clock edges
vreset reset_source 0 pwl(0 0 110n 0 110.1n {vdd})
rreset reset_source rst_n 50

* test-mode pin
rtest test_source test_mode 50

* input from a 1 kOhm source on each side
rinp sinp vinp 1k
rinn sinn vinn 1k

xadc vinp vinn vrefp vrefn clk rst_n test_mode
+ code7 code6 code5 code4 code3 code2 code1 code0 valid dec_out vdda vddd 0 colshape

* pin loads
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cdec_out dec_out 0 10f
