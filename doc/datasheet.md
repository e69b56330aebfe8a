# WIMBEX datasheet

WIMBEX is a fully differential 10-bit cyclic ADC macro in SKY130 that converts ±0.6 V around 0.9 V at 100 kS/s from a 1.6 MHz clock. Every figure here comes from ngspice on the schematic with estimated wire loads and MIM bottom-plate parasitics, because no block is drawn yet. Each figure names the bench and the run that made it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda, vddd, vss | supply | 1.7 to 1.9 V each, independently | analog supply, digital supply, ground |
| inp, inn | input | 0.9 V ± 0.3 V | differential input, driven through 1 kΩ per side |
| vrefp, vrefn, vcm | input | 1.2, 0.6, 0.9 V | references, each with 100 nF at the pin |
| clk | input | vddd | 1.6 MHz conversion clock; each half period at least 311.5 ns, so the amplify phase keeps its window |
| en | input | vddd | low is power-down |
| rst_n | input | vddd | asynchronous reset of the sequencer to idle |
| start | input | vddd | sampled on the rising clock edge; accepted when idle or on the edge that opens cycle 15, and not before pre falls four periods after en rises. A conversion meets the DC row only when it starts at least 5 µs after en rises. After the clock has been stopped with en high, four clock periods should run before start |
| cal, force_val | input | vddd | estimation conversion of the shorted input, with b1 forced to force_val |
| bits[14:0] | output | vddd | raw decisions, bits[14] = b1, published with valid |
| valid | output | vddd | high for one clock period on the edge that ends cycle 15 |

## Conversion

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Estimated β | 1.7943 | 1.7961 | 1.7954 | R8 |
| Largest DC code error after the gain fit, eight inputs | 0.40 LSB | 0.40 LSB | 0.40 LSB | R8 |
| Code error of the conversions started 5.04 µs after en | 0.40 LSB | 0.40 LSB | 0.40 LSB | R8 |
| Power from vdda and vddd while converting | 0.188 mW | 0.133 mW | 0.270 mW | R8 |
| vdda current in power-down | | | 0.20 µA | R8 |
| Residue settling to 0.05 % in P1, largest step | | 221 ns (−20 °C), 193 ns (85 °C) | | R8 |

At every corner the eight DC inputs −0.57 to +0.55 V give the codes 26, 162, 299, 435, 572, 708, 845 and 981 against the ideal 25.6 to 981.3. The errors left are those of rounding to whole codes.

![DC code error after the gain fit at tt, ss and ff](plots/dc_error.png)

R8 is the CI run described under Results in the README, and R7 the phase-order sweep below. The sequencer's own power is not simulated, so the power figures hold the analog blocks and the phase generator only.

## Blocks

| Block | Figure | Value | Bench and run |
|---|---|---|---|
| OTA | lowest open-loop gain over ±0.35 V per side | 70.7 dB (tt), 68.7 dB (ss), 67.2 dB (ss 85 °C), 70.3 dB (ff) | ota_dc, signoff sim on a development configuration |
| OTA | supply current | 83.4 µA (tt), 61.8 µA (ss), 114 µA (ff) | ota_dc, same run |
| OTA | input offset σ, 30 samples | 1.54 mV (tt), 1.59 mV (ss) | ota_offset, signoff sim --samples 30 |
| OTA | lowest phase margin, differential and common mode, T, H, P and both Ch-open networks | 66° (T with Ch open, ss) | ota_loop, signoff sim at tt, ss, ff and ss 85 °C |
| Comparator | decision at 1 mV | 0.46 ns (tt), 0.65 ns (ss), 0.37 ns (ff) | comparator, signoff sim on a development configuration |
| Comparator | differential kickback at the OTA output | 0.58 mV (tt), 0.40 mV (ss), 0.83 mV (ff) | comparator, same run |
| Comparator | input offset σ, 30 samples | 3.18 mV (tt), 3.16 mV (ss), 3.24 mV (ff) | comparator_offset, signoff sim --samples 30 |
| Switch | on-resistance at 0.9 V | 444 Ω (tt), 923 Ω (ss), 342 Ω (ff) | tgate_ron, signoff sim on a development configuration |
| Bias | output current | 10.2 µA (tt), 7.75 µA (ss), 13.7 µA (ff) | bias_start, same configuration |
| Bias | block current | 15.7 µA (tt), 12.0 µA (ss), 21.2 µA (ff) | bias_start, same run |
| Capacitor array | Cs, Cf and Ch per side | 1.181, 1.476 and 2.362 pF (tt), 1.338, 1.672 and 2.675 pF (ss), 1.035, 1.293 and 2.069 pF (ff), Cs/Cf 0.800 at each corner | cap_readout, R9 |
| Phase generator | Ch's early edge to the first move of the reference select | 23.5 ns (tt), 28.6 ns (ss), 19.4 ns (ff), 23.1 ns (vdda 1.7 V, vddd 1.9 V), 23.9 ns (vdda 1.9 V, vddd 1.7 V) | phase_order, R7 |
| Phase generator | Ch's top-plate switch open to the comparator clock | 0.41 to 0.44 ns (tt), 0.56 to 0.65 ns (ss), 0.34 to 0.36 ns (ff), 0.36 to 0.38 ns (vdda 1.7 V, vddd 1.9 V), 0.47 to 0.52 ns (vdda 1.9 V, vddd 1.7 V) | phase_order, R7 |
| Phase generator | comparator clock to φ1 | 24.0 ns (tt), 29.4 ns (ss), 19.8 ns (ff), 23.6 and 24.5 ns (split supplies) | phase_order, R7 |
| Phase generator | gap before φ2 | 0.58 ns (tt), 0.93 ns (ss), 0.48 ns (ff), 0.53 and 0.67 ns (split supplies) | phase_order, R7 |
| Phase generator | break before make, shortest | 0.24 ns (tt), 0.35 ns (ss), 0.23 ns (ff), 0.19 and 0.31 ns (split supplies) | phase_order, R7 |
| Phase generator | size | 87 cells: 8 enable latches and the decision latch as resettable latches (dlrtp_1), one res_high_po and one MIM capacitor | cells/phasegen.spice |

R9 is `make cap-readout`, an AC readout of each capacitor of mdac_caps at tt, ss and ff. R7 is `make phase-order`: phase_order of benches/long/long.toml at tt, ss and ff and at tt with vdda and vddd at opposite ends of their range, both ways, on the phase generator with the latch reset from en.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so no noise figure is given yet. The noise estimate from .noise belongs to the real-number model, which is not built.
