# Colshape

Colshape is an 8-bit fully passive noise-shaping SAR ADC for SKY130, made for one I or Q channel of a low-power radio receiver's baseband. It samples a differential input of up to 1.8 Vpp at 2 MS/s from a 20 MHz clock, ten cycles a sample. After the last bit the residue left on the CDAC is shared onto a small capacitor and then onto an integrating capacitor, and the integrator voltage enters the comparator through a second input pair 15 times the main pair. This shapes quantization, comparator and DAC noise with a first-order loop whose zero comes from a capacitor ratio and whose gain comes from a transistor ratio, so the loop needs no amplifier and no bias current. Decimated by 32 over a 31.25 kHz channel it aims at about 10 bits in tens of microwatts. A test mode holds the integrator in reset and brings out the comparator's raw decisions.

## Block diagram

```
 vinp ─┐                      vs_p/n, samp_late, samp_top
 vinn ─┴─► sampler ───────────────────────────► cdac p, cdac n (8-bit split)
             │  vcm (divider from vrefp, vrefn)        │ top_p/n
             │                                         ▼
             │            ┌──────────────────── nscore ──────────────────┐
             └──── vcm ──►│ integrator (C2 = C1/8, C3 = 9 C2) ─ c3_p/n ─► │
                          │ comparator, main pair 1 : integrator pair 15  ├─► srlatch ─► dec
                          └───────────────────────────────────────────────┘
 clk, rst_n, test_mode, dec ─► sar_control (SystemVerilog in d_cosim)
     ─► samp, dac[7:0], comp_clk, share_top, share_c3, hold to the blocks
     ─► code[7:0], valid, dec_out to the pins
```

| Block | Source | Contents |
|---|---|---|
| sampler | cells/sampler.sch | Input transmission gates, top-plate switches, vcm divider with MIM decoupling, delayed bottom-plate phase samp_late |
| cdac | cells/cdac.sch | One side of the 4 + 4 split array of 50 fF cap_mim_m3_1 units, bridge capacitor, break-before-make bit cells |
| integrator | cells/integrator.sch | C2 and C3 per side, switches ns1, ns2, r2 and r3, one non-overlap generator |
| comparator | cells/comparator.sch | StrongARM with the main pair and the integrator pair in identical unit fingers |
| nscore | cells/nscore.sch, layout/nscore.tcl | Comparator with integrator, the drawn core, simulated from its extracted layout |
| srlatch | cells/srlatch.sch | NAND latch that holds each decision |
| colshape | adc/colshape.spice | The converter top, with the logic in d_cosim behind XSPICE bridges |
| sar_control | rtl/sar_control.sv | Frame counter, SAR register, noise-shaping phases, test mode, code and valid |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vinp, vinn | analog in | 0.45 to 1.35 V each, common mode 0.9 V | Differential input, 1.8 Vpp full scale, from a 1 kOhm source |
| vrefp, vrefn | reference | 1.35 V, 0.45 V | CDAC references |
| vdda | supply | 1.71 to 1.89 V | Sampler drivers, comparator, SR latch |
| vddd | supply | 1.71 to 1.89 V | Logic and the switch drivers of the CDAC and the integrator |
| vss | ground | 0 V | Common ground |
| clk | in | 20 MHz | Conversion clock, ten cycles per sample |
| rst_n | in | active low | Asynchronous reset |
| test_mode | in | 0 or 1 | 1 holds the integrator in reset, so the loop is a plain SAR |
| code[7:0] | out | offset binary | Result of the last sample, zero input on the 127/128 threshold |
| valid | out | one cycle high | Marks a new code, once per sample |
| dec_out | out | one bit per cycle | Comparator decision of each bit cycle |

A code step is 1.8 V/256 of differential input, and the ideal code of an input vd is floor(128 + vd/LSB), clipped to 0 to 255.

## Results

The figures below come from the CI run of commit 46dcd8e on a clean clone (`bash .ci/run`, which calls `signoff run signoff/colshape.toml`). Every block was simulated from its schematic netlist with its estimated wire loads. None comes from an extracted layout, because the core is not drawn yet, and none from the model, which is not built yet. Rows that are missed or not built stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| ns_function_typical, LSB rms | at most 0.5 | 0.271 | | | ns_sine | schematic |
| analog_power, uW | at most 30 (stretch 15) | 12.92 | | | ns_sine | schematic |
| ns_function, LSB | at most 0.5 | 0.107 | 0.018 | 0.357 | ns_dc | schematic |
| testmode_error, LSB | at most 1 | 0 | 0 | 0 | testmode | schematic |
| testmode_offset, LSB | reported | 0 | 0 | 0 | testmode | schematic |
| decision_time, ns | at most 10 | 0.64 | 0.90 | 0.50 | decision | schematic |
| lsb_array_weight, % | -1 to 1 | 0.126 | 0.200 | 0.065 | cdac | schematic |
| integrator_gain, 5 samples | 10.5 to 16 | 11.81 to 13.93 | 1.84 to 2.59, missed | 11.89 to 13.73 | integrator | schematic |
| ntf_zero | 0.88 to 0.92 | 0.902 | 0.985, missed | 0.902 | integrator | schematic |
| logic_bench, failures | 0 | 0 | | | logic | RTL in Icarus |
| logic_reset, unknown outputs | 0 | 0 | | | logic_reset | RTL in Icarus |
| sndr, dB | at least 62 | not built | | | model | |
| model_agreement, LSB rms | at most 0.3 | not built | | | agreement | |
| logic slack and routing | no negative slack, no violation | not built | | | flow | |

The same run printed a full-scale weight sum of 255.96, 255.98 and 255.94 units at tt, ss_cold and ff_hot (cdac bench), and a comparator energy of 0.27, 0.23 and 0.33 pJ per decision at 1 mV (decision bench). The integrator's gain is missed at ss_cold because its standard-threshold switches barely conduct at mid-rail at 1.71 V and -40 C, so the first sharing keeps 0.14 to 0.19 of the residue instead of 8/9.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim and Icarus support, xschem, Magic, Netgen, KLayout, Icarus Verilog and Python 3 with numpy, scipy and pytest. The project also needs `signoff`, the sign-off command installed on this machine. It judges every bench against the limits in signoff/colshape.limits.toml, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in signoff/pending.

```
make sim
make test
```

`make sim` builds every netlist, the core's layout (build/gds/nscore.gds, drawn by layout/nscore.tcl in Magic) and the logic, runs the whole converter in noise-shaping mode on an in-band sine at the typical corner, and prints the codes, their 8-sample averages against the ideal code, and the analog power. `make test` runs pytest and `signoff run` on every configuration in signoff/, and prints the pending list. CI runs `make test` through .ci/run.

Two longer checks stay out of CI, and each writes its table into doc/. `make crossings` runs each block's shortest bench at four crossing corners (doc/crossings.md), and `make tolerance` runs every deck that holds the comparator again at a tenth of its reltol and half its time step and compares the codes (doc/tolerance.md).

## Open items

signoff/pending lists every row, block and planted fault that is not met or not built yet, each with its reason and best figure. doc/design_review.rst keeps the review of the plan, and doc/failures/ keeps a short note on each design failure met so far.
