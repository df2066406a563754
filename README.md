# VARBIC

VARBIC is one receive IF channel for a 77 GHz FMCW radar transceiver in SKY130.
It takes the mixer's differential current (2 kOhm Norton impedance) and amplifies
it in two current-mode stages by 0 to 30 dB in 6 dB steps into a 2 x 1 kOhm
load. An on-chip successive-approximation search trims the output offset through
an 8-bit current DAC at the first stage's input, and the tester reads the code.

Each stage is a common-gate current amplifier with shunt-series current
feedback: the input node is held as a virtual ground and the current gain is
1 + 2 R_F / R_E, set by switched ratios of identical res_high_po units. The
circuits are hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1; the trim control is SystemVerilog, run inside ngspice through
d_cosim with Icarus.

```
            iref                                 clk rst_n trim g[2:0] en
             |                                    |    |    |    |     |
          [bias] -- one 10 uA line per block   +----------------------------+
                                               | control (rtl/control.sv)   |--> code[7:0]
                                               +----------------------------+--> trim_done
                                                 | d[7:0]   | selects  | az, strobe   ^ q
                                                 v          v          v              |
inp --+--> [pga1] x1/x2/x4 --(current)--> [pga2] x1..x8 --+--> outp --> [quantizer] --+
inn --+    NMOS common gate               PMOS common gate|--> outn
      ^                                                    | ocm
    [dac] 8 bit, 50 nA units                            [cmfb] --> output sinks
```

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.spice | cascode mirror tree from iref, one line per block, en turns it off |
| pga1 | circuits/pga1.spice | first stage, x1/x2/x4, NMOS signal path, R_F returns on fbp/fbn |
| pga2 | circuits/pga2.spice | second stage, x1 to x8, PMOS input, 2 x 1 kOhm load with centre tap |
| cmfb | circuits/cmfb.spice | holds the load's centre tap at VDD/2 through part of the output sinks |
| dac | circuits/dac.spice | 255 PMOS units of 50 nA steered to inp or inn, with a common-mode return |
| quantizer | circuits/quantizer.spice | auto-zeroed preamplifier and regenerative latch, q rail to rail |
| chain | circuits/chain.spice | the analog top, and an open form for the loop benches |
| control | rtl/control.sv | search, gain decode, quantizer phases, code readout and load |
| pga1 layout | layout/pga1.py | klayout.db script of the drawn core, pga1 with its switches and feedback resistors |

The first stage is drawn (doc/pga1_layout.png, drawn by `make layout-png`), and
every bench of the chain simulates the pga1 netlist extracted from the current
layout. The other blocks are simulated from their schematics with junction
areas and estimated wire loads between blocks.

## Results

RESULTS_TABLE

## Commands

`make sim` runs the whole chain at typical: en rises, the logic trims in
d_cosim with 1.5 uA on the input, and it prints the code, the cycles the trim
took and the offset after trim. `make test` is the CI: it builds the logic, runs
the project's own tests (figure scripts, the bench libraries against known
answers, the logic testbench and a d_cosim smoke deck), then `signoff run` on
every configuration in signoff/.

`make layout` writes build/gds/pga1.gds, which is never committed;
signoff/pga1.toml checks its DRC and LVS and simulates the extracted netlist on
its own bench.

`make headroom`, `make offset200`, `make crossed` and `make crossed-offset` are
the recorded runs of the design review; their results are in runs/, failures
too. The crossed corners (benches/crossed_corners.toml) run on a copy of the
project, so the locked corners stay as they are.

## Tools

`signoff` is a tool that this project needs; it is not part of it. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, signoff/pending, which CI prints. Besides
signoff the project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
Python 3 with KLayout's module (klayout.db, from PyPI where it is missing) and
the sky130A PDK under `PDK_ROOT`; `make` stops with a message when one of them
is missing. signoff runs KLayout, Magic and Netgen for the layout's checks.

## Documents

- doc/datasheet.rst: ports, operation and the trim procedure.
- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: each design failure met, with cause and fix.
