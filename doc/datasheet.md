# WIMBEX datasheet

WIMBEX is a fully differential 10-bit cyclic ADC macro in SKY130 that converts ±0.6 V around 0.9 V at 100 kS/s from a 1.6 MHz clock, against a 0.65 V reference difference. The MDAC core (the OTA and the capacitor and switch array), the comparator and the bias generator are drawn, and every bench that holds one of them simulates its capacitance extraction. The phase generator and the switch drivers are simulated from their schematics with estimated wire loads. Each figure names the bench and the run that made it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda, vddd, vss | supply | 1.7 to 1.9 V each, independently | analog supply, digital supply, ground |
| inp, inn | input | 0.9 V ± 0.3 V | differential input, driven through 1 kΩ per side |
| vrefp, vrefn, vcm | input | 1.225, 0.575, 0.9 V | references, each with 100 nF at the pin; the 0.65 V difference leaves room for the offset inside the stage's bound |
| clk | input | vddd | 1.6 MHz conversion clock; each half period at least 311.5 ns, so the amplify phase keeps its window |
| en | input | vddd | low is power-down; a low pulse must be at least 2 ns wide |
| rst_n | input | vddd | asynchronous reset of the sequencer to idle, with every signal switch open and the precharge on; start is ignored until pre falls on the fifth rising edge after the release, and a conversion should start at least ten periods after it; a low pulse must be at least 2 ns wide |
| start | input | vddd | sampled on the rising clock edge; accepted when idle or on the edge that opens cycle 15, and not before pre falls, on the fifth rising edge after en rises. A conversion meets the DC row only when it starts at least 5 µs after en rises. After the clock has been stopped with en high, four clock periods should run before start |
| cal, force_val | input | vddd | estimation conversion of the shorted input, with b1 forced to force_val |
| bits[14:0] | output | vddd | raw decisions, bits[14] = b1, published with valid |
| valid | output | vddd | high for one clock period on the edge that ends cycle 15 |

## Operating conditions

| Condition | Value |
|---|---|
| Supplies vdda and vddd | 1.7 to 1.9 V, each independent of the other |
| Temperature | −20 to 85 °C |
| Clock | 1.6 MHz, 16 periods a conversion (100 kS/s), each half period at least 311.5 ns |
| Input | 1.2 V peak-to-peak differential around 0.9 V, through at most 1 kΩ per side |
| References | vrefp 1.225 V, vrefn 0.575 V, vcm 0.9 V, each decoupled by 100 nF at its pin |
| Start-up | start at least 5 µs after en rises for a conversion that meets the DC row |
| Sign-off corners | tt (1.8 V, 27 °C), ss (1.7 V, −20 °C, high resistance and capacitance) and ff (1.9 V, 85 °C, low), with settling and phase margin also at ss 85 °C and the stretch SNDR row at 85 °C at each corner |

## Sign-off results

Every row of the specification and of the project's configurations, from the clean-clone CI run R40, which repeated R32's figures. A Source of "model" is the real-number model with its parameters from block runs of the extracted leaves at the same corner, and its noise terms are estimates from .noise. The planted faults bias_startup_gate, comparator_pair_length, cs_unit_on_cf and sequencer_phi1_rising_edge were each caught in R40.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | 0.40 LSB | tt | extracted core, comparator and bias | R48 |
| dc_linearity | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | extracted core, comparator and bias | R48 |
| wake_conversion | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | extracted core, comparator and bias | R48 |
| power | ≤ 0.5 mW | 0.272 mW | tt | extracted core, comparator and bias | R48 |
| powerdown_current | ≤ 2 µA | 0.204 µA | ff | schematic phase generator | R48 |
| powerdown_clock_high, powerdown_clock_low | ≤ 2 µA | 0.203 µA, 0.203 µA | ff | schematic phase generator | R48 |
| mdac_settling | ≤ 310 ns | 240.6 ns (−20 °C), 215.1 ns (85 °C) | ss | extracted core, schematic phase generator | R48 |
| mdac_phase_margin | ≥ 60° | 67.46° (−20 °C), 68.93° (85 °C) | ss | extracted core | R48 |
| ota_stability | ≥ 60° | 69.42° / 67.46° / 69.74° | tt / ss / ff | extracted core | R48 |
| cmfb_stability | ≥ 60° | 84.38° / 84.57° / 84.87° | tt / ss / ff | extracted core | R48 |
| bias_startup | 0.99 to 1.01 | 1.00 after en and after the supply ramp | tt / ss / ff | extracted bias | R48 |
| offset_3sigma | ±40 mV | 30 samples: mean − 3σ = −35.3 mV, mean + 3σ = +27.5 mV | tt | extracted core and comparator | R48 |
| rst_n_opens_switches_low, _high | 0 | 0 switches closed | tt / ss / ff | schematic phase generator | R48 |
| phase_break_before_make | ≥ 0.5 ns | 0.865 / 1.176 / 0.704 ns | tt / ss / ff | schematic | R48 |
| phase_amplify_window | ≥ 313 ns | 314.6 / 314.5 / 314.8 ns | tt / ss / ff | schematic | R48 |
| phase_gap_phi2 | ≤ 2 ns | 1.354 / 1.769 / 1.149 ns | tt / ss / ff | schematic | R48 |
| phase_comparator_to_phi2_fall | ≥ 10 ns | 18.40 / 20.91 / 18.36 ns | tt / ss / ff | schematic | R48 |
| phase_phi2_single_edge | 1 | 1 | tt / ss / ff | schematic | R48 |
| phase_store_holds, phase_decision_store_holds | 0 | 0 state changes of a closed store at caps of 0.1, 1, 4 and 16 ns | tt | schematic phase generator | R48 |
| core_settling (mdac_core) | ≤ 310 ns | 245.4 ns (−20 °C), 217.4 ns (85 °C) | ss | every cell drawn | R48 |
| model_sndr | ≥ 58.5 dB | 59.76 / 60.10 / 59.28 dB | tt / ss / ff | model, from extracted block runs | R48 |
| model_sndr_hot (stretch) | ≥ 60 dB | unmet: 59.46 / 59.72 / 59.28 dB at 85 °C | tt / ss / ff | model, from extracted block runs | R48 |
| model_agreement | ≤ 1 LSB | 0 / 0 / 0 LSB | tt / ss / ff | model against the extracted core | R48 |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | no corner | Icarus, sequencer and model | R48 |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 4.203 ns, 0.189 ns, 0 violations | the flow's slow and fast Liberty corners | OpenROAD flow, routed sequencer | R48 |

## Conversion

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Estimated β | 1.78476 | 1.78862 | 1.78160 | R48 |
| Largest DC code error after the gain fit, eight inputs | 0.40 LSB | 0.40 LSB | 0.40 LSB | R48 |
| Largest unrounded error after the gain fit | 0.10 LSB | 0.04 LSB | 0.10 LSB | R48 |
| Code error of the conversions started 5.04 µs after en | 0.40 LSB | 0.40 LSB | 0.40 LSB | R48 |
| Offset | 0.00 LSB | 0.00 LSB | −0.09 LSB | R48 |
| Power from vdda and vddd while converting | 0.277 mW | 0.196 mW | 0.394 mW | R32 |
| Model SNDR at −1 dBFS (stretch 60 dB at 85 °C) | 59.81 dB (59.45 at 85 °C) | 59.99 dB (59.73 at 85 °C) | 59.28 dB | R32 |
| Model codes against transistor codes, eight DC inputs | 0 LSB | 0 LSB | 0 LSB | R32 |

These figures are from the extracted core, comparator and bias, with β, the offset and the gain taken from conversions that open 30.04 µs after en and the two wake-up conversions judged against them. At every corner the eight DC inputs −0.57 to +0.55 V gave the codes 26, 162, 299, 435, 572, 708, 845 and 981 against the ideal 25.6 to 981.3, so the errors left are those of rounding to whole codes. The plot below was drawn from R32, on the extracted core.

![DC code error after the gain fit at tt, ss and ff](plots/dc_error.png)

The sequencer's own power is not simulated, so the power figures hold the analog blocks and the phase generator only.

## Mismatch

`make dc-mismatch` runs adc_dc at tt on three fixed-seed mismatch samples (benches/long/mismatch.toml), with every drawn leaf extracted. Each sample met the DC row in R17, on the OTA before review finding C1 and the 0.6 V reference. It was not run again; make range-ends below ran the same samples on the present OTA.

| Sample | β | Largest DC error after the gain fit | Largest unrounded fit error | Offset | Wake-up error | Power |
|---|---|---|---|---|---|---|
| 1 | 1.78771 | 0.40 LSB | 0.06 LSB | −6.37 LSB | 0.40 LSB | 0.208 mW |
| 2 | 1.78766 | 0.40 LSB | 0.11 LSB | +1.01 LSB | 0.40 LSB | 0.192 mW |
| 3 | 1.78866 | 0.60 LSB | 0.10 LSB | −5.22 LSB | 0.40 LSB | 0.189 mW |

An earlier run (R14) gave 6.73 LSB on sample 3. It ran with xtrtol=7 and with rst_n held through the idle of the third train, both since taken out (doc/failures.md).

`make range-ends` converts the estimation pair and −0.6, −0.3, +0.3 and +0.6 V in one transient at tt, nominal and on the same three fixed-seed samples, with the gain fitted on those four points (R28, on the library-cell phase generator and not run again since). The top conversion reads 1023, the highest code, where the ideal transfer gives 1024.0, so every part shows 1 LSB there against the 2 LSB of the DC row. Unrounded, each end lies within 0.11 LSB of the ideal transfer, so no part saturates at either end of the full scale.

| Part | β | −0.6 V | −0.3 V | +0.3 V | +0.6 V | Largest unrounded error |
|---|---|---|---|---|---|---|
| nominal | 1.78831 | 0.02 | 255.99 | 768.04 | 1024.00 | 0.04 LSB |
| sample 1 | 1.78785 | −0.04 | 256.11 | 767.95 | 1024.04 | 0.11 LSB |
| sample 2 | 1.78820 | 0.03 | 256.03 | 767.96 | 1024.07 | 0.07 LSB |
| sample 3 | 1.78866 | 0.05 | 255.89 | 768.09 | 1023.95 | 0.11 LSB |

The offset row is met over 30 mismatch samples at tt in R32: mean − 3σ is −35.2 mV and mean + 3σ is +27.5 mV against ±40 mV, measured at the comparator on the extracted core's outputs.

## MDAC core

Power-down draws 0.20 µA from vdda at ff with the clock running, stopped high and stopped low (R32), and the same with vddd at 1.7 V and vdda at 1.9 V (a single run outside CI, design review finding 29).


| Figure | Value | Source | Bench and run |
|---|---|---|---|
| Residue settling to 0.05 % in P1, 0.572 V step, core driven alone and loaded by the comparator | 245.3 ns (ss −20 °C), 217.4 ns (ss 85 °C) | every cell drawn | core_settle, R32 |
| Residue settling to 0.05 % in P1, whole macro, 0.52 V step | 240.7 ns (ss −20 °C), 215.1 ns (ss 85 °C) | extracted core | mdac_settle, R32 |
| Lowest differential loop phase margin (T, T held, H, P and both Ch-open networks) | 69.42° (tt), 67.46° (ss −20 °C), 68.93° (ss 85 °C), 69.74° (ff) | extracted core | ota_loop, R32 |
| Lowest common-mode loop phase margin | 84.38° (tt), 84.57° (ss), 84.87° (ff) | extracted core | ota_loop, R32 |
| DRC (KLayout deck and Magic's full rules), LVS | zero errors, match | ota, mdac_array, comparator, bias | signoff/mdac_core.toml, R32 |
| Area | 20,196 µm² (ota), 39,352 µm² (mdac_array), 1,829 µm² (comparator), 2,210 µm² (bias) | layout | R32 |

![Residue settling through the largest P step, ss, 1.7 V, −20 °C, 241 ns into the 0.05 % band, drawn by make plots from R48 (R50)](plots/residue_settling.png)

![OTA differential loop gain in the T, H and P networks at ff, 1.9 V, 85 °C, the corner with the lowest margin of the three in R40 (83.7°), drawn by make plots from that run](plots/loop_gain.png)

The loop-gain plot holds the three networks that carry a conversion. The lowest margin of the row, 67.46° at ss −20 °C, is in the network with Ch's switch open at the end of T (tx), which the plot leaves out. `make plots` on a clean clone after R40 redrew every plot of this datasheet from that run and `make model-long` in 199 s. Each came out byte for byte as committed, except the loop gain, which R38 had drawn at ss 85 °C because that run held no ff corner.

![Layout of the MDAC core's leaves](plots/core_layout.png)

## Blocks

| Block | Figure | Value | Bench and run |
|---|---|---|---|
| OTA | lowest open-loop gain over ±0.35 V per side, extracted | 70.2 dB (tt), 68.8 dB (ss), 68.2 dB (ss 85 °C), 69.6 dB (ff) | ota_dc, R22 |
| OTA | supply current | 129.7 µA (tt), 96.1 µA (ss), 128.9 µA (ss 85 °C), 176.9 µA (ff) | operating point, R22 |
| OTA | folding source over tail current | 1.280 (tt), 1.270 (ss), 1.275 (ss 85 °C), 1.285 (ff) | operating point, R22 |
| OTA | input offset σ, 30 samples at tt | 1.73 mV (schematic), 1.59 mV (extracted) | ota_offset, R22 |
| Comparator | decision at 1 mV | 0.46 ns (tt), 0.65 ns (ss), 0.37 ns (ff) | comparator, signoff sim on a development configuration |
| Comparator | differential kickback at the OTA output | 0.58 mV (tt), 0.40 mV (ss), 0.83 mV (ff) | comparator, same run |
| Comparator | input offset σ, 30 samples | 3.18 mV (tt), 3.16 mV (ss), 3.24 mV (ff) | comparator_offset, signoff sim --samples 30 |
| Switch | on-resistance at 0.9 V | 444 Ω (tt), 923 Ω (ss), 342 Ω (ff) | tgate_ron, signoff sim on a development configuration |
| Switch | on-resistance at vrefn and vrefp | 271 and 842 Ω (ss 1.7 V −20 °C), 309 and 727 Ω (ff 1.7 V 85 °C) | tgate_ron, R20 |
| Bias | output current | 10.2 µA (tt), 7.75 µA (ss), 13.7 µA (ff) | bias_start, same configuration |
| Bias | block current | 15.7 µA (tt), 12.0 µA (ss), 21.2 µA (ff) | bias_start, same run |
| Capacitor array | Cs, Cf and Ch per side | 1.181, 1.476 and 2.362 pF (tt), 1.338, 1.672 and 2.675 pF (ss), 1.035, 1.293 and 2.069 pF (ff), Cs/Cf 0.800 at each corner | cap_readout, R9 |
| Phase generator | break before make, shortest | 0.865 ns (tt), 1.176 ns (ss), 0.704 ns (ff); 0.554 ns at ff −20 °C | phase_order, R46 |
| Phase generator | amplify window | 314.58 ns (tt), 314.45 ns (ss), 314.75 ns (ff); 313.84 ns at ff −20 °C | phase_order, R46 |
| Phase generator | comparator clock to the late fall of φ2 | 18.40 ns (tt), 20.91 ns (ss), 18.36 ns (ff); 12.72 ns at ff −20 °C, 27.29 ns at ss 85 °C | phase_order, R46 |
| Phase generator | gap before φ2 | 1.354 ns (tt), 1.769 ns (ss), 1.149 ns (ff); 1.898 ns at ss 85 °C | phase_order, R46 |
| Phase generator | crossings of the squared φ2 under a 30 mV disturbance on vddd | 1 at tt, ss, ff, ss 85 °C and ff −20 °C (R46), and at the six crossings (R49) | phase_order, R46 and R49 |
| Phase generator | size | 342 transistors (nfet_01v8 and pfet_01v8), no library cell, resistor or capacitor: nine gated SR stores (8 enable stores of 17 and the decision store with its force gate, 163), 119 in the switch gates, 21 in the late fall of φ2 and 39 in the clock, reset, early φ2, non-overlap, comparator clock and phase drivers | cells/phasegen.spice, counted from its device lines |

The comparator, switch and bias figures marked as development runs predate the drawn core and come from single `signoff sim` runs on the schematic. The OTA's figures are from the resize of R22, extracted unless marked. The phase generator figures are from its transistor build, whose first sizing (a φ1 to φ2 stage of L 6) gave a 2.023 ns gap at ss 85 °C (R45) and was changed to L 5.5.

## Corner crossings

Each block's shortest bench was run once at the crossings of the specification's ranges (R11), on the OTA before review finding C1 and the 0.6 V reference. The crossings were not run again on the OTA of R22, except the switch resistance at the new reference levels (R20). No bench stopped working and no row was missed. The closest margins were at ff, 1.9 V, 85 °C with high resistance and capacitance, where break before make was 0.668 ns, the amplify window 314.1 ns and the residue settling 215.4 ns, slower there than at any corner. These phase figures are of the library-cell phase generator. On the transistor build, phase_order at the six crossings gave at least 0.704 ns break before make, at least 314.45 ns amplify window and at most a 1.769 ns gap (R49). The full table, with every figure and the time of each run, is doc/tables/crossings.md.

| Bench | Figure | Limit | x_ss_cold | x_ff_hot_low | x_ss_lowrc | x_ff_highrc | a17_d19 | a19_d17 |
|---|---|---|---|---|---|---|---|---|
| ota_loop | lowest differential margin (deg) | ≥ 60 | 67.06 | 69.38 | 66.04 | 72.05 | 70.72 | 69.15 |
| ota_loop | lowest common-mode margin (deg) | ≥ 60 | 87.68 | 89.26 | 88.06 | 88.47 | 88.53 | 88.34 |
| bias_start | settled ratio | 0.99 to 1.01 | 1 | 1 | 1 | 1 | 1 | 1 |
| phase_order | break before make (ns) | ≥ 0.5 | 1.153 | 0.779 | 1.153 | 0.668 | 0.754 | 0.961 |
| phase_order | comparator clock to φ2 fall (ns) | ≥ 10 | 26.55 | 20.07 | 20.3 | 32.61 | 24.89 | 26.23 |
| phase_order | gap before φ2 (ns) | ≤ 2 | 1.498 | 1.018 | 1.499 | 0.841 | 0.923 | 1.181 |
| phase_order | amplify window (ns) | ≥ 313 | 315.3 | 314.6 | 315.3 | 314.1 | 314.3 | 314.9 |
| phase_order | φ2 crossings | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| mdac_settle | settling (ns) | ≤ 310 | 203.2 | 145.5 | 158.9 | 215.4 | 187.1 | 182.8 |

The crossings are x_ss_cold (ss, 1.7 V, −20 °C, typical passives), x_ff_hot_low (ff, 1.7 V, 85 °C, low), x_ss_lowrc (ss, 1.7 V, −20 °C, low), x_ff_highrc (ff, 1.9 V, 85 °C, high), and tt at 27 °C with vdda and vddd at opposite ends of 1.7 to 1.9 V (a17_d19, a19_d17). The drawn leaves are extracted wherever a bench holds them.

## Idle with the clock stopped

With en high and the clock stopped, the CMFB refresh stops and leakage moves the CMFB node. These figures are from the OTA before review finding C1 and were not run again. At ff it drifts by 36 mV in 100 ms with the clock stopped high and 18 mV stopped low. A start taken on the first edge after the clock restarts moves the first conversion of a 0.55 V input by 1.02 LSB (stopped high) and 0.49 LSB (stopped low) from the settled one, and by 0.49 LSB when start comes four periods after the restart (R12). The host should therefore run four clock periods before start after such an idle, or lower en, whose precharge restores the CMFB charge.

## Noise and distortion

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate. The OTA's noise comes from .noise of its H and P networks with their loads, read across the capacitors that sample them (Cs and Cf in H, Ch in P), which includes each switch's kT/C, and the input's kT/C from the capacitances read at the corner. The terms below are referred to the input, the per-step ones through the 1/(β² − 1) sum of the fourteen steps. They are the block runs of model_sndr at ff, 85 °C (R25) and of make model-long at tt (R31).

| Term | Where it acts | tt, 27 °C | ff, 85 °C | Share at ff |
|---|---|---|---|---|
| kT/C of Cs and Cf sampling the input | input | 55.8 µV | 65.2 µV | 9 % |
| kT/C of Ch at the end of each P | each step | 39.9 µV | 46.6 µV | 5 % |
| OTA in P, held on Ch | each step | 101.9 µV | 120.8 µV | 30 % |
| kT/C of Cs and Cf resampling in H | each step | 67.4 µV | 78.6 µV | 13 % |
| OTA in H, on Cs and Cf | each step | 121.6 µV | 145.1 µV | 44 % |
| Total | input | 185.5 µV | 219.7 µV | 100 % |
| Plan budget | input | | 100 µV | |

The total is about twice the plan's 100 µV, whose per-step budget of 80 µV held too little for the OTA (review finding 49). With 338 µV rms of quantization noise the SNDR at −1 dBFS is still 59.64 dB at tt and 59.28 dB at ff in the model (R31, R25).

Distortion stays within the plan's 60 µV rms. The curvature and settling terms of the residue map are all below three standard errors at every corner, so the map is linear with its memory term, and what bends the transfer is the sampling switch's fitted e_sw. With the noise off, the model's harmonics 2 to 9 at −1 dBFS carry 15.2 µV rms at tt and 26.5 µV at ff, where an ideal 10-bit quantizer alone puts 20.8 µV in the same bins (R25, R31 parameters). The comparator's noise (340 µV at tt, 404 µV at ff, an estimate from its input pair's gm over the decision) and its threshold act only on decisions, which the redundancy window absorbs.

## Real-number model

![Model spectrum at −1 dBFS, tt (R50)](plots/model_spectrum.png)

![Model DNL and INL from a slow ramp, tt (R50)](plots/model_linearity.png)

`make model-long` at tt (R50) converts a ramp of 24,576 conversions from −0.605 to +0.605 V (15 to 31 hits a code): DNL 0.37 LSB and INL 0.25 LSB at the worst code (0.37 and 0.23 LSB with the library-cell phase generator, R31), with no missing code, both from the model's noise. Its SNDR against input level:

| Level | −40 | −30 | −20 | −10 | −6 | −3 | −1 | 0 dBFS |
|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 21.41 | 31.13 | 41.03 | 50.80 | 54.69 | 57.60 | 59.68 | 60.50 |

## Runs

- R8: `.ci/run` in a clean clone of commit 775b28d, before the core was drawn.
- R9: `make cap-readout`, an AC readout of each capacitor of mdac_caps at tt, ss and ff.
- R10: `.ci/run` in a clean clone of commit 9e16f85, 2026-12-23, described in the README.
- R11: `make crossings`, 2026-12-23, on the cells of R10 (doc/tables/crossings.md).
- R12: `make idle-drift`'s configuration, `signoff sim benches/long/idle.toml idle_drift --corner ff`, 2026-12-23, on the cells of R10.
- R17: `make dc-mismatch` on 2026-12-24, on the decks of commit 7197017.
- R18: the third train of `make rst-release` at ff, 2026-12-24, described in the README.
- R19: `.ci/run` in a clean clone of commit 11f7c07, 2026-12-24, described in the README.
- R20 to R50: described in the README (R20 the switch at the reference levels, R22 the OTA resize, R25 the model's noise at ff, R28 `make range-ends`, R31 `make model-long`, R32 and R40 the clean-clone CI runs, R33 to R36 the device-bypass trials, R39 the flow and logic benches).
- R37: `signoff sim signoff/wimbex.toml mdac_settle --corner ss --at temp=-20` with the waveform written, drawn by scripts/plot_settle.py: 240.662 ns, the figure of the deck without the waveform.
- R38: `signoff sim -j 1 signoff/wimbex.toml ota_loop --corner ss --at temp=-20,85` with the loop gains written, drawn by scripts/plot_loop.py: the figures of the deck without them (T 87.05° and 86.97°, H 93.86° and 93.27°, P 88.03° and 88.30°, tx 67.46° and 68.93°).
