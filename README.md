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
| comparator | cells/comparator.sch | StrongARM with a main pair of one finger and an integrator pair of 15 fingers a side, 2 by 0.6 um, the main finger 0.7 um long |
| nscore | cells/nscore.sch, layout/nscore.tcl | Comparator with integrator, the drawn core, simulated from its extracted layout |
| srlatch | cells/srlatch.sch | NAND latch that holds each decision |
| colshape | adc/colshape.spice | The converter top, with the logic in d_cosim behind XSPICE bridges |
| sar_control | rtl/sar_control.sv, flow/ | Frame counter, SAR register, noise-shaping phases, test mode, code and valid, and its OpenROAD flow on sky130hd |
| model | model/, benches/model.py | Python model of the loop, with its parameters simulated at each corner and sample by the model bench |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vinp, vinn | analog in | 0.45 to 1.35 V each, common mode 0.9 V | Differential input, 1.8 Vpp full scale, from a 1 kOhm source |
| vrefp, vrefn | reference | 1.35 V, 0.45 V | CDAC references |
| vdda | supply | 1.71 to 1.89 V | Sampler drivers, comparator, SR latch |
| vddd | supply | 1.71 to 1.89 V | Logic and the switch drivers of the CDAC and the integrator |
| vss | ground | 0 V | Common ground |
| clk | in | 20 MHz | Conversion clock, ten cycles per sample |
| rst_n | in | active low | Asynchronous reset, held low for at least one clock period with clk running |
| test_mode | in | 0 or 1 | 1 holds the integrator in reset, so the loop is a plain SAR |
| code[7:0] | out | offset binary | Result of the last sample, zero input on the 127/128 threshold |
| valid | out | one cycle high | Marks a new code, once per sample |
| dec_out | out | one bit per cycle | Comparator decision of each bit cycle |

A code step is 1.8 V/256 of differential input, and the ideal code of an input vd is floor(128 + vd/LSB), clipped to 0 to 255.

## Results

The figures below come from the CI run of commit 6bc2ca7 on a clean clone (`bash .ci/run`, which runs `signoff run` on signoff/colshape.toml and, on one core beside it, on signoff/nscore.toml). nscore, the drawn core, was simulated from its layout as Magic extracts it, with capacitance only. The sampler, both CDAC sides and the SR latch were simulated from their schematics, the CDAC with its estimated plate parasitics, so signoff calls every colshape.toml figure "schematic". The logic ran as RTL and through the OpenROAD flow. The SNDR rows come from the model, with a, g, the CDAC weights, the offset and the comparator's .noise estimate simulated by the model bench at the same corner and sample. doc/datasheet.md gathers every figure with its source. Rows that are missed or not built stand in signoff/pending. Every row of that run passed, both configurations ended SIGNOFF PASS, and its fault phase caught all three of colshape's planted faults and nscore's layout fault. The run took 32.2 minutes of wall time (spec phase 1297 s, fault phase 599 s) and about 184 CPU-minutes, over the 30-minute bound that signoff/pending lists.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| ns_function_typical, LSB rms | at most 0.5 | 0.134 | | | ns_sine | extracted core |
| analog_power, uW | at most 30 (stretch 15) | 17.46 | | | ns_sine | extracted core |
| ns_function, LSB | at most 0.5 | 0.107 | 0.170 | 0.107 | ns_dc | extracted core |
| testmode_error, LSB | at most 1 | 0 | 0 | 0 | testmode | extracted core |
| testmode_offset, LSB | reported | 0 | 0 | 0 | testmode | extracted core |
| decision_time, ns | at most 10 | 1.16 | 1.61 | 0.93 | decision | extracted core, SR latch schematic |
| decision_time (nscore.toml), ns | at most 10 | 1.10 | 1.54 | 0.88 | decision | extracted core alone |
| lsb_array_weight, % | -1 to 1 | 0.125 | 0.198 | 0.064 | cdac | schematic |
| integrator_gain, nominal | 10.5 to 16 | 12.84 | 12.67 | 12.68 | integrator | extracted core |
| integrator_gain, 5 samples | 10.5 to 16 | 12.62 to 12.84 | 12.43 to 12.66 | 12.48 to 12.71 | integrator | extracted core |
| ntf_zero | 0.88 to 0.92 | 0.901 | 0.903 | 0.900 | integrator | extracted core |
| logic_bench, failures | 0 | 0 | | | logic | RTL in Icarus |
| logic_reset, unknown outputs | 0 | 0 | | | logic_reset | RTL in Icarus |
| sndr, dB, 5 samples | at least 62 | 69.62 to 74.84 | 69.92 to 75.60 | 69.37 to 73.99 | model | model, parameters from the extracted core |
| sndr_stretch, dB, 5 samples | at least 68 (stretch) | 69.62 to 74.84 | 69.92 to 75.60 | 69.37 to 73.99 | model | model, parameters from the extracted core |
| model_agreement, LSB rms | at most 0.3 | 0.185 | | | agreement | model against the extracted core |
| logic_setup_slack, ns | at least 0 | 2.32 | | | flow | routed layout, slow and fast Liberty |
| logic_hold_slack, ns | at least 0 | 0.093 | | | flow | routed layout, slow and fast Liberty |
| logic_route, violations | 0 | 0 | | | flow | routed layout |

The same run printed these figures, which have no row of their own. The spread of g and of the offset over 40 seeds is in doc/records/gain_spread.md.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Comparator offset at the top plates, 5 samples, mV | -28.1 to +12.9 | -27.9 to +12.5 | -28.0 to +12.7 | integrator |
| First sharing, fraction of the residue kept | 0.879 | 0.881 | 0.876 | integrator |
| Kick onto C3 when the imbalance is read, common mode, mV | 23.2 | 17.6 | 29.9 | integrator |
| Kick onto C3 after the decision, common mode, mV | 52.3 | 39.5 | 66.9 | integrator |
| Kick onto C3 when the imbalance is read, differential, 5 samples, mV | -0.15 to -0.36 | -0.14 to -0.33 | -0.17 to -0.40 | integrator |
| Lowest vcm, V | 0.865 | 0.852 | 0.856 | testmode |
| Lowest vcm, V | 0.863 | 0.844 | 0.859 | ns_dc |
| Full-scale sum of all weights, units | 256.00 | 256.02 | 256.00 | cdac |
| Comparator energy per decision at 1 mV, pJ | 0.61 | 0.52 | 0.75 | decision |
| Comparator noise per decision at the main input, .noise estimate over the gm window, mV rms | 3.11 | 2.38 | 3.70 | model |

ns_sine's lowest vcm at tt was 0.869 V. The layout of the core (layout/nscore.tcl) is 92.9 by 95.8 um, and doc/nscore_layout.png shows it.

![nscore layout](doc/nscore_layout.png)

## Testbenches

Every row is judged on one bench, at the corners and mismatch samples that the locked limits give it. The minutes are those of each run in the CI run of commit 1adb868, with up to eight runs at once on 8 cores, because the later run of the results above ran on a slower machine.

| Bench | Configuration | What it measures | Rows | Corners and samples | Minutes a run |
|---|---|---|---|---|---|
| model | colshape | a, g, the offset and the bit weights from the integrator and cdac decks, the comparator's .noise estimate at its mid-integration bias, then the loop model's SNDR on a 65,536-sample record | sndr, sndr_stretch | tt, ss_cold, ff_hot, 5 samples each | 1.4 to 1.9 |
| integrator | colshape | Two balance searches of the comparator at residues of +10 and -10 LSB on C3, with the sampler and both CDAC sides, for g, the offset and the kick onto C3, then with nominal devices two frames of eight firings for the NTF zero. Each search starts at its nominal balance, steps along the nominal slope, then takes secant steps until the next one is under 1 mV and its error under about 10 uV, in two to four passes of one ngspice run. A mismatch sample skips the zero frames, because the zero row holds at nominal devices, while the model bench runs them at every sample | integrator_gain, ntf_zero | 5 samples at each corner for the gain, nominal devices at each corner for the zero | 0.8 to 1.2, and 0.9 to 1.5 with the polarity fault |
| decision | colshape | Clock edge to the SR latch's decision at 1 mV of each sign, and the energy per decision | decision_time | tt, ss_cold, ff_hot | under 0.1 |
| cdac | colshape | Each bit's weight on one CDAC side with its estimated parasitics, the LSB array against binary, and the settling | lsb_array_weight | tt, ss_cold, ff_hot | 0.4 to 0.5 |
| testmode | colshape | Whole converter in test mode, eight DC inputs from code 13 to code 242, one conversion each after a warm-up | testmode_error, testmode_offset | tt, ss_cold, ff_hot | 3.4 to 4.2 |
| ns_dc | colshape | Whole converter in noise-shaping mode, DC at -1 dBFS of each sign, 8-sample averages after three warm-up samples, at reltol 1e-5 | ns_function | tt, ss_cold, ff_hot | 12.2 to 14.1 |
| ns_sine | colshape | Whole converter in noise-shaping mode, a 25 kHz sine at -1 dBFS over 40 samples, and the analog power | ns_function_typical, analog_power, analog_power_stretch | tt | 14.2 |
| agreement | colshape | The ns_sine run against the model with its noise off on the same sampled inputs, with a, g and the weights from the integrator and cdac decks | model_agreement | tt | 15.4 |
| logic | colshape | Self-checking RTL bench of sar_control against its frame model in Icarus, with the kit's functional model of the clock gate, including resets in every half cycle of the frame | logic_bench | one run | under 0.1 |
| logic_reset | colshape | Outputs left unknown after reset in Icarus | logic_reset | one run | under 0.1 |
| flow | colshape | sar_control through the stock OpenROAD flow, slacks at the slow and fast Liberty corners with a 5% derate, routing violations, and the setup and hold margin of each clock gate's enable | logic_setup_slack, logic_hold_slack, logic_route | one run | 1.9 |
| decision | nscore | The same decision on the extracted core alone, its outputs loaded by the SR latch's input capacitance | decision_time | tt, ss_cold, ff_hot | 0.2 to 0.3 |

The planted faults rerun their rows in a copy of the tree: the bridge left at its ideal 16/15 C0 (lsb_array_weight), the integrator pair wired with the wrong polarity (integrator_gain), share_c3 left unblocked in test mode (logic_bench), and, in nscore's own configuration, an integrator-pair finger whose gate is on the main input (lvs). signoff gives each fault of a configuration the cores divided by the number of its faults, so the polarity fault's 15 integrator runs go two at a time, and took 537 s of the run's 1616 s. signoff starts the runs in the order of the locked rows, so the three converter decks and the agreement bench start first, and the flow, whose row stands last, ran alone for the last 1.6 minutes of the spec phase.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim and Icarus support, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its slang front end reads the SystemVerilog), and Python 3 with numpy, scipy and pytest. The project also needs `signoff`, the sign-off command installed on this machine. It judges every bench against the limits in signoff/colshape.limits.toml, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in signoff/pending.

```
make sim
make test
```

`make sim` builds every netlist, the core's layout (build/gds/nscore.gds, drawn by layout/nscore.tcl in Magic) and the logic, runs the whole converter in noise-shaping mode on an in-band sine at the typical corner, and prints the codes, their 8-sample averages against the ideal code, and the analog power. `make test` runs pytest and `signoff run` on every configuration in signoff/, and prints the pending list. CI runs `make test` through .ci/run.

Six longer checks stay out of CI, and each writes its results into doc/. `make gain-spread` runs the integrator bench over 40 mismatch seeds at tt and ss_cold, eight at a time, and writes the mean, sigma and range of g and of the offset, the share of seeds outside the gain row and beyond the test-mode margin, and each seed's figures into one section of doc/records/gain_spread.md (`GAIN_SPREAD_SECTION`, `GAIN_SPREAD_SAMPLES`, `GAIN_SPREAD_CORNERS`). Other sections are kept, so the record holds the core before and after a change, and `python3 spread/run.py --compare A B` adds a seed-by-seed comparison of two sections. A run takes about 80 CPU-minutes. `make crossings` runs each block's shortest bench at four crossing corners (doc/crossings.md), and `make tolerance` runs every deck that holds the comparator, the core's own decision deck too, again at a tenth of its reltol and half its time step and compares the codes or the main figure (doc/tolerance.md). A run of some benches only writes its table under build/tolerance/. `make records` runs the model's long records from the model bench's parameters files in doc/records: SNDR against input level and against g, the static linearity of the weights, the spectra at tt and at the worst sample, the NTF and the noise budget. It also runs the loop on 1000 sets of CDAC weights drawn from the MIM mismatch of the schematic's units, dummy and bridge, with a, g, the offset and the noise of the worst sample (doc/records/weight_spread.md; `WORST_PARAMETERS=FILE` names another parameters file). Its plots need matplotlib (`python3 -m pip install matplotlib`), which CI does not install because no test imports it. `make noise` measures the comparator's noise per decision with a transient S-curve on the extracted core at tt, ss_cold and ff_hot, three corners side by side with seeded noise currents on the pairs, and sets it beside the model bench's `.noise` estimate over the pairs' gm window, split by device (doc/records/comparator_noise.md, 33 to 53 CPU-minutes a corner). `make agreement-record` runs the whole converter at tt (nominal devices, extracted core) against the model with its noise off on the same sampled inputs, in four runs of 256 samples started side by side on one core each. The runs convert coherent -1 dBFS sines in bins 1, 2 and 3 (7.8125, 15.625 and 23.4375 kHz) and in bin 1 again at 90 degrees (`AGREEMENT_RUNS`, as bin:phase pairs). Each run is its own `signoff sim` of agreement/agreement.toml, simulates 130 us with ns_sine's tolerance and step, and takes about 90 CPU-minutes. `make agreement-pool` then reads the four run folders and writes doc/records/agreement.md. It gives the in-band power of the code difference after a tapered DFT brick wall to 31.25 kHz, pooled over the runs with its 90% upper bound, the gain and delay between transistors and model, and the residual without the sine's tone, beside the noise that holds a -1 dBFS sine to 62 dB and the model's own noise. agreement/ lies outside signoff/ so that CI leaves it out. `make agreement-record AGREEMENT_SAMPLES=16` checks the tooling in four short runs of about 11 CPU-minutes each, and writes its file under build/agreement/samples16/. noise/ and agreement/ hold their configurations for the same reason.

## Open items

signoff/pending lists every row, block and planted fault that is not met or not built yet, each with its reason and best figure. doc/design_review.rst keeps the review of the plan, and doc/failures/ keeps a short note on each design failure met so far.
