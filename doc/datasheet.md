# Colshape datasheet

Colshape is an 8-bit fully passive noise-shaping SAR ADC for SKY130, for one I or Q channel of a low-power receiver's baseband. It converts a differential input of up to 1.8 Vpp at 2 MS/s from a 20 MHz clock. After the last bit the residue on the CDAC is shared onto C2 and then onto the integrating capacitor C3, and the comparator adds g times the integrator voltage through a second input pair. The quantization, comparator and DAC noise are therefore shaped by a first-order loop whose zero, 1 - a with a = C2/(C2 + C3), comes from a capacitor ratio and whose gain g comes from the pair ratio times the loss of the first sharing. Decimated by 32 over 31.25 kHz, the converter reaches about 70 dB of SNDR in the model with 17 uW of analog power. In test mode the integrator is held in reset and the comparator's raw decisions come out on dec_out.

## Sources of the figures

Every figure below names its source and its run.

| Label | Run |
|---|---|
| CI | `signoff run signoff/colshape.toml` and `signoff run signoff/nscore.toml` in the CI run of commit 6bc2ca7 on a clean clone. nscore is simulated from its extracted layout (Magic, capacitance only), the sampler, the CDAC and the SR latch from their schematics, the CDAC with its estimated plate parasitics |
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
| SNDR at -1 dBFS over 31.25 kHz, 5 samples a corner | 69.37 | 74.93 | 75.60 | at least 62 (stretch 68) | dB | Model, CI (typical: model bench at tt, nominal devices, signoff sim on 17c5172) |
| Integrator gain g, 5 samples a corner | 12.43 | 12.84 | 12.84 | 10.5 to 16 | | CI, extracted core |
| Integrator gain g over 40 seeds, mean less and plus three sigma | 11.46 | 12.87 | 13.94 | 10.5 to 16 | | extracted core, `make gain-spread` at tt and ss_cold on 6623a64 (doc/records/gain_spread.md) |
| NTF zero | 0.900 | 0.901 | 0.903 | 0.88 to 0.92 | | CI, extracted core |
| Decision time at 1 mV, SR latch as load | 0.93 | 1.16 | 1.61 | at most 10 | ns | CI, extracted core |
| LSB array weight against binary | 0.064 | 0.125 | 0.198 | -1 to 1 | % | CI, schematic |
| Test-mode error after the mean offset, nominal devices | 0 | 0 | 0 | at most 1 | LSB | CI, extracted core |
| Test-mode offset, nominal devices | 0 | 0 | 0 | reported | LSB | CI, extracted core |
| Noise-shaping DC error at -1 dBFS, 8-sample average | 0.107 | 0.107 | 0.170 | at most 0.5 | LSB | CI, extracted core |
| Noise-shaping sine error, 8-sample averages, rms | | 0.134 | | at most 0.5 | LSB | CI, extracted core |
| Model against transistors, 8-sample averages, rms | | 0.185 | | at most 0.3 | LSB | CI, extracted core and model |
| Model against transistors, in-band code difference without the sine's tone, 4 runs of 256 samples at tt | | -81.6 | -79.6 (90% upper bound) | | dBFS | extracted core and model, agreement record on the converter of fd1e156, before the pairs were resized (doc/records/agreement.md) |
| Analog power at 2 MS/s | | 17.46 | | at most 30 (stretch 15) | uW | CI, extracted core |
| Comparator offset at the top plates, 5 samples a corner | -28.1 | +0.05 | +12.9 | | mV | CI, extracted core |
| Comparator offset at the top plates over 40 seeds, sigma | 21.5 | 22.1 | 22.1 | | mV | extracted core, `make gain-spread` at ss_cold and tt on 6623a64 (doc/records/gain_spread.md) |
| Comparator noise per decision at the main input, estimate | 2.38 | 3.11 | 3.70 | | mV rms | CI, model bench, .noise at the mid-integration bias over the pairs' gm window, nominal devices |
| Comparator noise per decision at the main input, S-curve | | 3.23 | 4.56 | | mV rms | extracted core, transient with seeded pair noise, `make noise` on 17c5172 at tt and ff_hot; its ss_cold run stopped (signoff/pending) |
| Lowest vcm in a conversion run | 0.844 | 0.863 | 0.869 | | V | CI, extracted core |
| Core area, comparator with integrator | | 8900 | | | um2 | CI, layout |

## Power

The analog power is the power that vdda and the two references deliver while the converter runs the -1 dBFS sine at tt in noise-shaping mode, averaged over 40 frames. The logic's supply vddd is not part of it.

| Part | Power (uW) | Source |
|---|---|---|
| vdda: comparator, SR latch and the sampler's drivers | 11.39 | CI, ns_sine at tt |
| References: CDAC switching charge and the vcm divider | 6.07 | CI, ns_sine at tt |
| Total analog power | 17.46 | CI, ns_sine at tt |

Within vdda, the comparator takes about 0.61 pJ per decision at tt (decision bench, CI), about 10 uW at 16 million decisions a second. It took 0.37 pJ before its pairs were enlarged to hold the offset, so the total now misses the 15 uW stretch row, which signoff/pending lists. Within the references, the vcm divider draws 1.17 uA at tt (sampler bench on the schematic, the note on vcm in the failure notes), about 1 uW.

## Noise budget as measured

The model runs with one noise source at a time, on the parameters that the model bench simulated at tt with nominal devices (doc/records/budget.md). The comparator's noise is an estimate, because ngspice has no periodic noise analysis. The model bench first runs one noiseless decision of the extracted core and reads the pairs' drains and tail, the latch nodes and C3 at mid-integration, where the drains' common mode has fallen 0.25 V. It then sets the clock high, holds each of those nodes at its mid-integration voltage through a 1 kH bench inductor (a short at DC and open above 1 MHz, where the density is read), and reads the input-referred density from .noise. It stops with an error when the tail current, or one integrator-pair finger's current or gm on either side, differs by more than 10% from the transient's. The density is integrated through a sinc squared window whose length is the integral of a pair finger's gm over the decision, from the clock edge until the latch nodes have split by half the supply, divided by its gm at mid-integration. The estimate is taken with nominal devices at every sample.

A transient S-curve, run outside CI by `make noise`, checks the estimate. It strobes the extracted core 1500 times at nine levels around the balance, with a seeded noise current across each side's pairs that carries the channel noise of its 16 fingers and follows their gm through the decision, and fits a normal CDF by maximum likelihood. On the resized core the S-curve is 1.04 and 1.23 times the estimate at tt and ff_hot, inside the 30% that the two must agree within. Its ss_cold run stopped, because the fraction of ones did not rise with the level, and its fitted memory of the last decision grew from -0.75 to -8.2 mV at tt, so signoff/pending lists it and doc/records/comparator_noise.md still holds the record of the core before the resize. The model uses the estimate. The .noise summary by device puts 83% of the variance in the integrator pair and 6% in the main pair at tt.

| Comparator noise per decision at the main input | tt | ss_cold | ff_hot | Source |
|---|---:|---:|---:|---|
| .noise estimate over the gm window, mV rms | 3.11 | 2.38 | 3.70 | CI, model bench, extracted core, nominal devices |
| gm window, ns | 0.518 | | 0.454 | `make noise` on commit 17c5172 |
| Transient S-curve, mV rms (95% interval) | 3.23 (2.58 to 4.04) | stopped | 4.56 (3.97 to 5.25) | the same run |

The budget below is the model's at tt, on the parameters of the model bench run at tt with nominal devices on commit 17c5172 (`signoff sim signoff/colshape.toml model --corner tt --samples 0`, extracted core), in the records of commit 99ac644 (doc/records/budget.md).

| Sources in the run | In-band noise and distortion (dBFS) | SNDR (dB) |
|---|---:|---:|
| Quantization and weight error (noise off) | -86.46 | 85.46 |
| Sampling kT/C, both sides | -85.05 | 84.05 |
| Charge sharing onto C2 and C3, both sides | -77.56 | 76.56 |
| Comparator noise per decision (3.11 mV rms, estimate) | -81.09 | 80.09 |
| All sources | -75.93 | 74.93 |

The charge sharing onto C2 and C3, which the loop does not shape, is the largest term, 3.5 dB above the comparator's.

## Curves

The output spectrum at tt (records, nominal devices, 74.93 dB):

![Spectrum at tt](records/spectrum.png)

The output spectrum of the sample with the lowest SNDR, ff_hot sample 3 of the CI run (records, 69.37 dB). With its noise off this sample reaches 70.68 dB, against 85.46 dB at tt, because its mismatch moves the CDAC weights. The weight Monte Carlo over 1000 sets, with this sample's a, g, offset and noise (records, doc/records/weight_spread.md), gives a median of 73.30 dB, a 1st percentile of 69.10 dB and a minimum of 67.66 dB, with no set below 62 dB and 0.1% below 68 dB:

![Spectrum at the worst sample](records/worst/spectrum.png)

![SNDR over the weight sets](records/weight_spread.png)

The noise transfer function from a and g at tt, and the first-order fit of a noise-free model run (records):

![NTF](records/ntf.png)

SNDR against input level at tt (records). Above -1 dBFS the DAC range runs out, and at 0 dBFS the SNDR falls to 62.6 dB:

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

The drawn core holds the comparator, whose main pair and integrator pair share one common-centroid row of 2 by 0.6 um fingers, and the integrator's C2 and C3 units, interleaved with a ring of dummy units. The main fingers are 0.7 um long, so that g stays near 13 against the kick of the clock onto C3, and the two gaps beside each of them are 0.1 um wider. The row is one diffusion across the axis, with the fingers in pairs around a shared drain, a dummy finger on the axis and two at each end, so every finger has a finger on both sides. It is drawn by layout/nscore.tcl in Magic and measures 92.9 by 95.8 um.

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

