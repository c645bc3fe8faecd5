Colshape comparator noise estimate, extracted core

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* main input at the common mode, the differential source between the top plates
vtn top_n 0 {vcmin}
vdiff top_p top_n dc 0 ac 1
vcm vcm 0 {vcmin}

* clock, a static level for .noise and an edge at 5 ns for the transient; hold parks C3 at vcm
.param clock_level=0
vclk comp_clk 0 dc {clock_level} pwl(0 0 5n 0 5.05n {vdd})
vhold hold 0 {vdd}
vshare share 0 0

* device under test, SR latch inputs as load
xcore top_p top_n vcm comp_clk share share hold outp outn vdda vddd 0 nscore
cload_p outp 0 4f
cload_n outn 0 4f

.option reltol=1e-5
.end
