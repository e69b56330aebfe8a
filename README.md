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

RESULTS_TABLE

## Quick start

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the signoff command on the PATH):

```
make sim convert     # converts the eight DC inputs at typical and prints the codes and beta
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

CPU_TABLE
