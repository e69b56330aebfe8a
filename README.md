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

Every figure below comes from the schematic (no block is drawn yet), simulated by `signoff run` or `signoff sim` on the named bench. The model rows wait for the real-number model and stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | 0.40 LSB | tt | schematic | R1 |
| dc_linearity | ≤ 2 LSB | 0.40 / 0.40 / 2.33 LSB (ff missed, pending) | tt / ss / ff | schematic | R1, R3 |
| wake_conversion | ≤ 2 LSB | 0.40 / 0.40 / 2.40 LSB (ff missed, pending) | tt / ss / ff | schematic | R1, R3 |
| power | ≤ 0.5 mW | 0.188 mW | tt | schematic | R1 |
| powerdown_current | ≤ 2 µA | 0.20 µA | ff | schematic | R2 |
| mdac_settling | ≤ 310 ns | 222 ns (−20 °C), 193 ns (85 °C) | ss | schematic | R2 |
| mdac_phase_margin | ≥ 60° | 66.1° (−20 °C), 68.9° (85 °C) | ss | schematic | R2 |
| ota_stability | ≥ 60° | 70.3° / 66.1° / 71.0° | tt / ss / ff | schematic | R2 |
| cmfb_stability | ≥ 60° | 78.4° / 74.2° / 81.1° | tt / ss / ff | schematic | R2 |
| bias_startup | 0.99 to 1.01 | 1.00 after en and after the supply ramp | tt / ss / ff | schematic | R2 |
| offset_3sigma | ±40 mV | first 8 of 30 samples: −11.6 to +4.1 mV, mean −5.1 mV, σ 5.2 mV, mean − 3σ = −20.6 mV | tt | schematic | R4 |
| model_sndr | ≥ 58.5 dB | not built | every corner | model | pending |
| model_sndr_hot (stretch) | ≥ 60 dB | not built | 85 °C | model | pending |
| model_agreement | ≤ 1 LSB | not built | every corner | model | pending |
| logic_bench, logic_reset | 0 | not wired into sign-off | tt | Icarus | pending |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, 0 | not built | tt | flow | pending |

The runs:

- R1: `signoff sim signoff/wimbex.toml adc_dc --corner tt`, whole macro, 12 conversions, with the decks at a 0.5 ns step and the sparse solver (the committed decks add KLU, which gave the same record on the run checked). β = 1.7943.
- R2: `signoff run signoff/wimbex.toml` from `.ci/run` in a clean clone, 2026-12-23. adc_dc reached the 40-minute bench limit then set (now 90) before its last batch, and offset_mc read its test comparator's power-up edge as a decision (since fixed), so the run was stopped after 43 minutes with no verdict. Its other benches had finished and are quoted.
- R3: ss and ff records of adc_dc: the two estimation runs and six DC runs from R2, and the last two DC runs and both wake-up runs from the same decks run directly with ngspice afterwards, decoded with the project's decoder.
- R4: `signoff sim signoff/wimbex.toml offset_mc --corner tt --samples 30` after the threshold fix. Eight samples had finished when these figures were written. The 30-sample 3σ figure comes from the sign-off run in CI.


## Quick start

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the signoff command on the PATH):

```
make convert          # converts the eight DC inputs at typical and prints the codes and beta
make test            # decoder, offset-fit and sequencer tests
```

`make signoff` runs the whole sign-off, `make bench BENCH=NAME CORNER=ss` one bench at one corner, and `make tables` rewrites the gm/ID and delay tables in doc/tables from the kit.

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

CPU time was read from the runs above on this 8-core machine. Runs that shared the machine with others took longer in wall time, so the CPU figures below are the ones to plan with.

| Bench | One corner | Basis |
|---|---|---|
| adc_dc | about 70 to 100 CPU-minutes (12 conversions of 6 to 8 minutes each) | R1: 98 CPU-minutes with eight runs sharing the machine; one DC run alone took 366 s with KLU and 494 s without |
| offset_mc | about 5 to 8 CPU-minutes a sample (estimate), 30 samples at tt | not measured alone: in R4 each sample took about 23 minutes of wall time while 20 runs shared 8 cores; the deck is about as long as one DC run of adc_dc |
| mdac_settle | about 5 CPU-minutes at each temperature (estimate) | not measured alone; same deck length and step as offset_mc |
| ota_loop, bias_start, adc_pd | 1 to 2 minutes each | adc_pd: 76 s at ff with `signoff sim` alone; the others finished early in R2 and were not timed |
| make test | under 10 s | pytest and the Icarus benches |

The whole CI run was started once on a clean clone (R2) and stopped after 43 minutes, before it had finished. Its benches need about 400 CPU-minutes in all (three corners of adc_dc, 30 samples of offset_mc, the rest), so the whole run is expected to take 60 to 80 minutes on 8 cores. That misses the 30-minute aim and the 60-minute target. The next step is to cut the transistor count of the phase generator, which sets the time step of every whole-macro run.
