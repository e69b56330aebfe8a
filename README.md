# WIMBEX

WIMBEX is a fully differential 10-bit, 100 kS/s cyclic ADC hard macro in SKY130 for the column readout of low-power image and sensor chips. One flip-around multiply-by-β stage (Cs:Cf = 4:5 in cap_mim_m3_1 units, β ≈ 1.8) is used fourteen times a conversion. The radix is not trimmed: the macro converts a shorted input twice with the first decision forced to 0 and to 1, and the host solves e(β) = 0 and decodes the fifteen raw decisions. Capacitor mismatch, finite OTA gain and comparator offset therefore cost no linearity as long as they stay inside the ±67 mV redundancy window.

```
            vrefp vrefn vcm                      en
               |    |    |                        |
 inp --1k--+---+----+----+-----------+        +------+
           | MDAC core               |<-ibias-| bias |
 inn --1k--+  Cs 4u, Cf 5u, Ch 8u    |        +------+
           |  tgates, folded-cascode |
           |  OTA with SC-CMFB       |--outp/outn--> comparator --cmp_q--+
           +------------^------------+                 ^                 |
                        | switch controls              | cmp_clk         v
                 +------+------------------------------+-------------------+
 clk ----------->| phase generator: non-overlap, early phases, retiming      |
                 | latches, force multiplexer, decision latch, drivers      |
                 +------^-----------------------------------------+---------+
                        | mode enables, force, pre                | dec
                 +------+-----------------------------------------v---------+
 rst_n en start->| sequencer (SystemVerilog): 16-cycle conversion, wake-up,  |--> bits[14:0], valid
 cal force_val   | forced-decision estimation, decision record               |
                 +-----------------------------------------------------------+
```

The design is described in doc/design.md, the review findings in doc/design_review.rst and the design failures met on the way in doc/failures.md.

## Results

Every figure below comes from the schematic (no block is drawn yet). The model rows wait for the real-number model and stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | 0.40 LSB | tt | schematic | R8 |
| dc_linearity | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | schematic | R8 |
| wake_conversion | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | schematic | R8 |
| power | ≤ 0.5 mW | 0.188 mW | tt | schematic | R8 |
| powerdown_current | ≤ 2 µA | 0.20 µA | ff | schematic | R8 |
| mdac_settling | ≤ 310 ns | 221 ns (−20 °C), 193 ns (85 °C) | ss | schematic | R8 |
| mdac_phase_margin | ≥ 60° | 66.1° (−20 °C), 68.9° (85 °C) | ss | schematic | R8 |
| ota_stability | ≥ 60° | 70.3° / 66.1° / 71.0° | tt / ss / ff | schematic | R8 |
| cmfb_stability | ≥ 60° | 78.4° / 74.2° / 81.1° | tt / ss / ff | schematic | R8 |
| bias_startup | 0.99 to 1.01 | 1.00 after en and after the supply ramp | tt / ss / ff | schematic | R8 |
| offset_3sigma | ±40 mV | 30 samples: −16.4 to +6.3 mV, mean −3.3 mV, σ 5.8 mV, mean − 3σ = −20.6 mV, mean + 3σ = +14.0 mV | tt | schematic | R8 |
| model_sndr | ≥ 58.5 dB | not built | every corner | model | pending |
| model_sndr_hot (stretch) | ≥ 60 dB | not built | 85 °C | model | pending |
| model_agreement | ≤ 1 LSB | not built | every corner | model | pending |
| logic_bench, logic_reset | 0 | not wired into sign-off | tt | Icarus | pending |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, 0 | not built | tt | flow | pending |

The estimated β is 1.7943 (tt), 1.7961 (ss) and 1.7954 (ff). At every corner the eight DC inputs −0.57 to +0.55 V give the codes 26, 162, 299, 435, 572, 708, 845 and 981 against the ideal 25.6 to 981.3, and the two conversions started 5.04 µs after en give the records of the DC conversions at the same inputs (doc/plots/dc_error.png, made by `make plots` from R8).

The runs:

- R7: `make phase-order`, the phase-generator ordering bench at tt, ss and ff and at tt with vdda and vddd at opposite ends of their range, both ways. Its figures are in doc/datasheet.md.
- R8: `.ci/run` in a clean clone, 2026-12-23, with an empty HOME, which runs `signoff run signoff/wimbex.toml` whole. It ran the code of commit 775b28d, which differs from the one that carries these notes only in documents, the plot script, the sequencer testbench, the benches kept outside sign-off with their make targets, and signoff/pending's open items. make test passed, the lock and the planted fault passed, and the verdict was SIGNOFF OPEN: 11 of 18 rows met, the seven others (the model, logic and flow rows) listed in signoff/pending. The spec check took 86 minutes and the whole script 87.
- R9: `make cap-readout`, the capacitance of each capacitor of the array at tt, ss and ff (doc/datasheet.md). Cs is 1.035 pF at its smallest, at ff.

## Changes not yet in a CI run

The MDAC core is now drawn (scripts/draw_core.py, doc/plots/core_layout.png) and passes DRC, LVS and its planted layout fault in signoff/mdac_core.toml. The loop bench, the phase generator, the short offset bench and the back-to-back conversions changed after R8, and their figures come from single `signoff sim` runs on the schematic, not from a clean-clone CI run: adc_dc at tt gave β 1.7943, 0.40 LSB (0.076 LSB unrounded) and 0.188 mW; offset_mc gave 3σ of 22.9 mV over 30 samples at tt with estimated edge times, before the measured ones were typed in (not rerun since); the lowest loop margin is 68.1° (ss −20 °C); phase_order meets 0.67 ns break before make and a 314.1 ns amplify window at worst. signoff/pending lists what is still open.

## Quick start

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the signoff command on the PATH):

```
make convert          # converts the eight DC inputs at typical and prints the codes and beta
make test            # decoder, offset-fit and sequencer tests
```

`make signoff` runs the whole sign-off, `make bench BENCH=NAME CORNER=ss` one bench at one corner, and `make tables` rewrites the gm/ID and delay tables in doc/tables from the kit. `make phase-order` and `make cap-readout` run the two benches kept outside sign-off (benches/long/long.toml), and `make plots` redraws doc/plots/dc_error.png from the last sign-off run.

## Sign-off

signoff is a required tool. It is not part of this repository and is not installed from a package registry; it must be on the PATH. `signoff run signoff/wimbex.toml` judges every row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and that list is printed at the end of every CI run.

The corners are tt (1.8 V, 27 °C), ss (1.7 V, −20 °C, high resistance and capacitance) and ff (1.9 V, 85 °C, low), with the digital supply vddd following the analog one. The limits are in signoff/wimbex.limits.toml, an exact copy of the locked file, which signoff/wimbex.toml includes.

## Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, comparator, tgate, mdac_caps, bias, phasegen, and the wiring levels mdac_core and wimbex |
| rtl/ | the sequencer and its d_cosim wrapper |
| host/wimbex_host/ | the host decoder: β estimation, reconstruction, offset, gain fit |
| benches/ | ngspice decks and the whole-macro command bench adc_dc.py |
| scripts/ | gm/ID and delay tables from the kit, and the generators of two benches |
| tests/ | pytest tests, the Icarus sequencer benches (tests/logic) and the planted faults (tests/faults) |
| doc/ | design note, review table, failures, tables |

## CPU time

The times below were read from R8 on this 8-core machine, where signoff ran up to eight benches at once and adc_dc ran four conversions at a time for each corner, so about seventeen simulations shared the cores.

| Bench | Time in R8 | Notes |
|---|---|---|
| adc_dc | 56 to 60 minutes a corner, the three corners at once | twelve conversions of 17 to 22 minutes each, in three batches of four |
| offset_mc | 9 to 27 minutes a sample, 30 samples at tt | five to eight samples at a time |
| mdac_settle, ota_loop, bias_start, adc_pd | a few minutes each | finished in the first quarter of the run |
| make test | under 10 s | pytest and the Icarus benches |

The whole CI run took 87 minutes against the aim of 30. The conversion decks need a 1 ns step and reltol=1e-4 (doc/failures.md), and most of the transistors of every whole-macro run are the phase generator's. These were tried on one conversion at tt, outside CI:

- A 2 ns step gave residues within 0.1 mV of the 1 ns run and saved 16 % of the time, but it leaves only a factor of 2.5 to the step at which the decision latch flips, so it was not taken.
- ngspice's device bypass saved 17 to 32 % but moved the residues by up to 2 mV by the seventh step, so it was not taken.

The next step is a short offset bench on the MDAC core and comparator alone, with the phase generator's edges as measured by phase_order, which would take most of the time of offset_mc out of CI.
