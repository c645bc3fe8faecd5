# Colshape datasheet

Colshape is an 8-bit fully passive noise-shaping SAR ADC for SKY130, for one I or Q channel of a low-power receiver's baseband. It converts a differential input of up to 1.8 Vpp at 2 MS/s from a 20 MHz clock. After the last bit the residue on the CDAC is shared onto C2 and then onto the integrating capacitor C3, and the comparator adds g times the integrator voltage through a second input pair. The quantization, comparator and DAC noise are therefore shaped by a first-order loop whose zero, 1 - a with a = C2/(C2 + C3), comes from a capacitor ratio and whose gain g comes from the pair ratio times the loss of the first sharing. Decimated by 32 over 31.25 kHz, the converter reaches about 70 dB of SNDR in the model with 14 uW of analog power. In test mode the integrator is held in reset and the comparator's raw decisions come out on dec_out.

## Sources of the figures

Every figure below names its source and its run.

| Label | Run |
|---|---|
| CI | `signoff run signoff/colshape.toml` and `signoff run signoff/nscore.toml` in the CI run of commit 1adb868 on a clean clone. nscore is simulated from its extracted layout (Magic, capacitance only), the sampler, the CDAC and the SR latch from their schematics, the CDAC with its estimated plate parasitics |
| Model | The Python model in model/, with its parameters from the model bench of the same CI run at each corner and mismatch sample |
| Records | `make records`, the model with the parameters of the model bench at tt (nominal devices) and at the sample with the lowest SNDR, in doc/records |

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

A code step is 1.8 V/256 of differential input. The ideal code of an input vd is floor(128 + vd/LSB), clipped to 0 to 255.

## Key parameters

Minimum, typical and maximum are taken over tt, ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low), and over the fixed-seed mismatch samples where the row has them. Typical is the nominal run at tt.

| Parameter | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | | 8 | | | bit | |
| Sample rate | | 2 | | | MS/s | |
| Signal band, oversampling ratio 32 | | 31.25 | | | kHz | |
| SNDR at -1 dBFS over 31.25 kHz, 5 samples a corner | 68.27 | 72.63 | 73.72 | at least 62 (stretch 68) | dB | Model, CI (typical: model bench at tt, nominal devices, d8c13f8) |
| Integrator gain g, 5 samples a corner | 11.87 | 12.74 | 14.13 | 10.5 to 16 | | CI, extracted core |
| NTF zero | 0.900 | 0.903 | 0.903 | 0.88 to 0.92 | | CI, extracted core |
| Decision time at 1 mV, SR latch as load | 0.74 | 0.96 | 1.68 | at most 10 | ns | CI, extracted core |
| LSB array weight against binary | 0.064 | 0.125 | 0.198 | -1 to 1 | % | CI, schematic |
| Test-mode error after the mean offset, nominal devices | 0 | 0 | 0 | at most 1 | LSB | CI, extracted core |
| Test-mode offset, nominal devices | 0 | 0 | 0 | reported | LSB | CI, extracted core |
| Noise-shaping DC error at -1 dBFS, 8-sample average | 0.107 | 0.107 | 0.170 | at most 0.5 | LSB | CI, extracted core |
| Noise-shaping sine error, 8-sample averages, rms | | 0.134 | | at most 0.5 | LSB | CI, extracted core |
| Model against transistors, 8-sample averages, rms | | 0.148 | | at most 0.3 | LSB | CI, extracted core and model |
| Model against transistors, in-band code difference without the sine's tone, 4 runs of 256 samples at tt | | -81.6 | -79.6 (90% upper bound) | | dBFS | extracted core and model, agreement record on the converter of fd1e156 (doc/records/agreement.md) |
| Analog power at 2 MS/s | | 13.8 | | at most 30 (stretch 15) | uW | CI, extracted core |
| Comparator offset at the top plates, 5 samples a corner | -52.1 | -0.04 | +15.7 | | mV | CI, extracted core |
| Comparator noise per decision at the main input, estimate | 5.93 | 7.68 | 9.10 | | mV rms | extracted core, .noise at the mid-integration bias, d8c13f8 (tt: model bench by signoff sim, ss_cold: scurve bench, ff_hot: the same function run directly) |
| Comparator noise per decision at the main input, S-curve | | 4.39 | 3.72 | | mV rms | extracted core, transient with seeded pair noise, `make noise` at d8c13f8 (doc/records/comparator_noise.md) |
| Lowest vcm in a conversion run | 0.844 | 0.863 | 0.868 | | V | CI, extracted core |
| Core area, comparator with integrator | | 8759 | | | um2 | CI, layout |

## Power

The analog power is the power that vdda and the two references deliver while the converter runs the -1 dBFS sine at tt in noise-shaping mode, averaged over 40 frames. The logic's supply vddd is not part of it.

| Part | Power (uW) | Source |
|---|---|---|
| vdda: comparator, SR latch and the sampler's drivers | 7.76 | CI, ns_sine at tt |
| References: CDAC switching charge and the vcm divider | 6.06 | CI, ns_sine at tt |
| Total analog power | 13.82 | CI, ns_sine at tt |

Within vdda, the comparator takes about 0.37 pJ per decision at tt (decision bench, CI), about 6 uW at 16 million decisions a second. Within the references, the vcm divider draws 1.17 uA at tt (sampler bench on the schematic, the note on vcm in the failure notes), about 1 uW.

## Noise budget as measured

The model runs with one noise source at a time, on the parameters that the model bench simulated at tt with nominal devices (doc/records/budget.md). The comparator's noise is an estimate, because ngspice has no periodic noise analysis. The model bench first runs one noiseless decision of the extracted core and reads the pairs' drains and tail, the latch nodes and C3 at mid-integration, where the drains' common mode has fallen 0.25 V. It then sets the clock high, holds each of those nodes at its mid-integration voltage through a 1 kH bench inductor (a short at DC and open above 1 MHz, where the density is read), and reads the input-referred density from .noise with both pairs. It prints the tail current and the node voltages of both biases, and stops with an error when the tail current or a drain's drop below the supply differs by more than 10%. The density is integrated through a sinc squared window of the charge-weighted integration time, the drains' fall from their peak to 0.5 V below the supply divided by their slope at mid-integration, because the pairs' gm follows their current through the decision. The estimate is taken with nominal devices at every sample. A transient S-curve with seeded channel noise on the pairs, run outside CI, checks it (doc/records/comparator_noise.md).

A transient S-curve, run outside CI by `make noise`, checks the estimate (doc/records/comparator_noise.md). It strobes the extracted core 1500 times at nine levels around the balance, with a seeded noise current across each side's pairs that carries the channel noise of its 16 fingers and follows their gm through the decision, and fits a normal CDF by maximum likelihood. It gave 4.39 mV rms at tt (95% interval 4.02 to 4.79 mV) and 3.72 mV at ss_cold (3.42 to 4.05 mV), 0.57 and 0.63 of the estimate. The two therefore differ by more than 30%, and the model takes the larger, which is the estimate. The estimate is the larger for two reasons. The .noise run counts every device of the core, the latch, the tail, the reset devices and the integrator's switches included, and flicker noise above 1 MHz, while the S-curve carries the pairs' channel noise alone. The estimate's window also ends when the drains have fallen 0.5 V, while in a decision the pairs keep integrating the input, and averaging their own noise, as the latch regenerates.

The budget below is the model's at tt, on the parameters of the model bench run at tt with nominal devices on commit d8c13f8 (`signoff sim signoff/colshape.toml model --corner tt --samples 0`, extracted core), in the records of commit 51ce442 (doc/records/budget.md).

| Sources in the run | In-band noise and distortion (dBFS) | SNDR (dB) |
|---|---:|---:|
| Quantization and weight error (noise off) | -86.52 | 85.52 |
| Sampling kT/C, both sides | -85.12 | 84.12 |
| Charge sharing onto C2 and C3, both sides | -77.34 | 76.34 |
| Comparator noise per decision (7.68 mV rms, estimate) | -75.42 | 74.42 |
| All sources | -73.63 | 72.63 |

The comparator and the charge sharing now weigh about the same. The comparator's term comes from the larger of its two measurements, and with the S-curve's 4.39 mV it would be about 5 dB lower, which would leave the charge sharing, which the loop does not shape, as the largest term. The first release's estimate of 11.7 mV at a static clock level had made the comparator dominate by 5 dB.

| Comparator noise per decision at the main input | tt | ss_cold | ff_hot | Source |
|---|---:|---:|---:|---|
| .noise estimate at the mid-integration bias, mV rms | 7.68 | 5.93 | 9.10 | model bench on commit d8c13f8, extracted core, nominal devices |
| Transient S-curve, mV rms (95% interval) | 4.39 (4.02 to 4.79) | 3.72 (3.42 to 4.05) | not run | `make noise` on commit d8c13f8, extracted core, nominal devices |

## Curves

The output spectrum at tt (records, nominal devices, 72.63 dB):

![Spectrum at tt](records/spectrum.png)

The output spectrum of the sample with the lowest SNDR, ff_hot sample 3 (records, 68.26 dB). With its noise off this sample reaches 70.67 dB, against 85.52 dB at tt, because its mismatch moves the CDAC weights. The weight Monte Carlo over 1000 sets, with this sample's a, g, offset and noise (records, doc/records/weight_spread.md), gives a median of 71.20 dB, a 1st percentile of 68.13 dB and a minimum of 67.12 dB, with no set below 62 dB and 0.7% below 68 dB:

![Spectrum at the worst sample](records/worst/spectrum.png)

![SNDR over the weight sets](records/weight_spread.png)

The noise transfer function from a and g at tt, and the first-order fit of a noise-free model run (records):

![NTF](records/ntf.png)

SNDR against input level at tt (records). Above -1 dBFS the DAC range runs out, and at 0 dBFS the SNDR falls to 61.5 dB:

![SNDR against input level](records/sndr_level.png)

doc/records also holds SNDR against g from 8 to 18 (sndr_gain.md) and the static INL and DNL of the weights (linearity.md, worst DNL 0.027 LSB and worst INL 0.020 LSB at tt).

## A weight fault in the model

The planted bridge fault leaves the bridge capacitor at its ideal 16/15 C0, so the LSB array weighs about 2% light. It fails the lsb_array_weight row in CI, and it also moves the model's SNDR. The model bench at tt, nominal devices, run on a patched copy of the tree with `signoff sim`:

These runs were made on commit f4ea386, with the first release's comparator noise estimate of 11.7 mV.

| Bridge | LSB array weight at tt (%) | SNDR (dB) | SNDR, noise off (dB) |
|---|---:|---:|---:|
| As designed | 0.125 | 70.53 | 85.52 |
| Ideal 16/15 C0, the planted fault | -2.02 | 69.50 | 73.41 |

## Layout

The drawn core holds the comparator, whose main pair and integrator pair share one common-centroid row of identical unit fingers with dummies, and the integrator's C2 and C3 units, interleaved with a ring of dummy units. It is drawn by layout/nscore.tcl in Magic and measures 92.9 by 94.2 um.

![nscore layout](nscore_layout.png)

## Logic

sar_control runs through the stock OpenROAD flow on sky130hd (flow/), timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. In the CI run the worst setup slack was 2.32 ns and the worst hold slack 0.093 ns, with 0 violations after detailed routing. The logic bench compares sar_control with a separate model of the frame, cycle by cycle, and found 0 failures.

The three gated phases come from the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1. Its enable latch and its AND share one clock pin, so clock skew cannot cut or stretch a phase. The RTL instantiates the cell by name, and the logic benches and the converter benches (through d_cosim) simulate the kit's own functional model of it. The flow bench fails unless the routed netlist holds exactly these three cells, each driving its phase port through buffers only, with its clock pin on clk direct or inverted as below.

| Phase | Cell | Enable | Clock at the cell | Phase high while |
|---|---|---|---|---|
| comp_clk | comp_gate | B7 to B0 (bit_cycle) | clk inverted | clk low |
| share_top | top_gate | B0 (state is LAST_BIT) | clk | clk high |
| share_c3 | c3_gate | N, not in test mode | clk inverted | clk low |

The flow bench prints the setup and hold margin of each cell's GATE pin at both corners. For top_gate the enable is launched on the edge that closes its latch, so the library's own check is the margin. For comp_gate and c3_gate the rising edge of clk both launches the enable and opens the latch, so their hold is checked against that edge at the cell's clock pin. The margins include rst_n, timed through the flip-flops' set and reset with its arrival 10 ns after the rising edge of clk, and 0.2 ns of clock uncertainty. A run of the flow bench on commit 8757a49 gave these figures, in ns.

| Phase | Corner | Setup margin | Hold margin |
|---|---|---|---|
| comp_clk | slow | 12.650 | 1.016 |
| comp_clk | fast | 14.248 | 0.203 |
| share_top | slow | 36.349 | 2.098 |
| share_top | fast | 38.755 | 0.514 |
| share_c3 | slow | 11.888 | 1.180 |
| share_c3 | fast | 13.977 | 0.257 |

The clock gate's latch has no reset. A phase pulse that is under way when rst_n falls therefore runs to the clock edge that normally ends it, and no pulse starts while rst_n is low. You must hold rst_n low for at least one full clock period with the clock running, because a phase is unknown after power-up until its latch has been open once with rst_n low. A reset applied less than 10 ns after a rising edge of clk is outside the timed paths.

