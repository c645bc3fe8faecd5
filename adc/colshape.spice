* Colshape converter top

.subckt colshape vinp vinn vrefp vrefn clk rst_n test_mode
+ code7 code6 code5 code4 code3 code2 code1 code0 valid dec_out vdda vddd vss

* sampler and both CDAC sides
xsampler vinp vinn vrefp vrefn samp vs_p vs_n top_p top_n vcm samp_top samp_late vdda vss sampler
xcdac_p vs_p top_p dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 samp_late samp_top vrefp vrefn vcm vddd vss cdac
xcdac_n vs_n top_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 samp_late samp_top vrefn vrefp vcm vddd vss cdac

* comparator with integrator, and the latch
xnscore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd vss nscore
xlatch outn outp dec dec_n vdda vss srlatch

* pins and decision into the logic
abridge_in [clk rst_n test_mode dec] [clk_d rst_n_d test_mode_d dec_d] logic_in

* SAR control in Icarus
alogic [dec_d test_mode_d rst_n_d clk_d]
+ [dec_out_d valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ hold_d share_c3_d share_top_d comp_clk_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d samp_d]
+ sar_logic

* logic outputs to the blocks' own input gates
abridge_out [samp_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ comp_clk_d share_top_d share_c3_d hold_d]
+ [samp dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk share_top share_c3 hold] logic_out

* logic outputs to the pins
abridge_pins [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d dec_out_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid dec_out] logic_out

* bridge input load of the logic
cload_dec dec vss 2f

.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100p t_fall=100p)
.model sar_logic d_cosim (simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/sar_control.vvp"])

.ends colshape
