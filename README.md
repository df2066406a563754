# VARBIC

VARBIC is one receive IF channel for a 77 GHz FMCW radar transceiver in SKY130.
It takes the mixer's differential current (2 kOhm Norton impedance) and amplifies
it in two current-mode stages by 0 to 30 dB in 6 dB steps into a 2 x 1 kOhm
load. An on-chip successive-approximation search trims the output offset through
an 8-bit current DAC at the first stage's input, and the tester reads the code.
The I/Q pair puts two such channels on one bias for the radar's complex IF, with
a gain trim and a phase trim per channel and a table of trim codes for every
gain setting.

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
| model | model/varbic_model.sv | real-number model of the chain from the DAC to the quantizer |
| chip model | model/varbic_chip.sv | the model with rtl/control.sv, as the IP's pins see it |
| flow | flow/run.sh | the stock OpenROAD flow of the control logic on sky130_fd_sc_hd, timed at ss_100C_1v60 and ff_n40C_1v95 |
| gtrim | circuits/gtrim.spice | the pair's gain trim: 32 to 158 parallel res_high_po units with NMOS switches in each input lead |
| ptrim | circuits/ptrim.spice | the pair's phase trim: five binary groups of 10 fF MIM units on each output, switched to vss |
| complement | circuits/complement.spice | the inverted trim codes for I |
| pair | circuits/pair.spice | the pair's top: one bias, two channels each with its trims, and an open form for the loop benches |
| control_iq | rtl/control_iq.sv | two searches in step and the table of trim codes per gain setting |

The first stage is drawn (doc/pga1_layout.png, drawn by `make layout-png`), and
every bench of the chain simulates the pga1 netlist extracted from the current
layout. The other blocks are simulated from their schematics with junction
areas and estimated wire loads between blocks.

The model takes every parameter from block runs at the corner (benches/model.py:
each stage's gain, pole and offset, the DAC's bit currents, the quantizer's
threshold and the output swing), trims itself with the same RTL in Icarus, and
is compared with an eight-step DC search on the transistors for the same input.
The logic's own testbench (benches/logic_tb.sv) runs the control logic around
the model. doc/datasheet.rst states the IP for its user.

## The I/Q pair

```
           iref (one pin)                    clk rst_n trim g[2:0] en      tab_addr tab_data tab_write
             |                                 |                                     |
          [bias] five lines a channel    [control_iq] two searches in step, one trim table entry per setting
             |                                 | d, selects, az, strobe <-> q       | gcode, pcode
inp_i,inn_i --[gtrim]-- X1 --> channel I: dac, pga1, pga2, cmfb, quantizer --[ptrim]--> outp_i, outn_i  (complement)
inp_q,inn_q --[gtrim]-- X1 --> channel Q: dac, pga1, pga2, cmfb, quantizer --[ptrim]--> outp_q, outn_q  (codes)
```

Each channel of the pair is the chain above, unchanged, on its own five lines
of the one bias. The gain trim in each input lead divides the mixer's current
against its 2 kOhm: a 6-bit code sets R_T from about 146 to 19 Ohm over the
corners, and Q against I spans 0.61 to 0.89 dB either side of balance in steps
of 0.017 to 0.039 dB. The phase trim puts up to 31 units of 10 fF on each output:
Q against I spans 0.74 to 1.53 degrees at 10 MHz either side in steps of 0.048 to
0.099 degrees. Q takes the codes and I their complement. rtl/control_iq.sv runs
both channels' offset searches in step and applies the trim table's entry of
the gain setting in use, the 30 dB entry during a search; the tester writes the
table before the offset trim (doc/datasheet.rst gives the procedure). The
control logic runs in ngspice through d_cosim as the single channel's does.

## Results

The table is signoff's spec table (build/signoff/varbic/spec/table.md) from
`make signoff` of commit 4094919 on a clean clone on 2026-12-20, 23 minutes on
8 cores, which ended SIGNOFF PASS for both configurations with every planted
fault caught. Worst is the worst over the row's corners (or over the samples,
for the mismatch rows); Least and Greatest span them. Every bench of the chain
simulates the pga1 netlist extracted from the current layout and the other five
blocks from their schematics, so signoff labels those figures "on the
schematic". The model's row compares the model's code with the transistors'
search; the logic and flow rows come from Icarus and the OpenROAD flow. The same
run signed off signoff/pga1.toml: DRC clean, LVS matched, and pga1's own gain
steps on the extracted netlist. doc/datasheet.rst gives the same figures at each
corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst deviation of a 6 dB gain step from 6 dB, first stage extracted | at most 0.3 | 0.13053 | dB | ff_hot | 0.0115 | 0.13053 | met on the schematic |
| -3 dB bandwidth at 30 dB, first stage extracted | at least 25 | 32.73 | MHz | ss_hot | 32.73 | 38.805 | met on the schematic |
| -3 dB bandwidth at 30 dB at typical, first stage extracted | at least 40 | 44.273 | MHz | tt | 44.273 | 44.273 | met on the schematic (stretch) |
| Absolute gain at the 30 dB setting, reported only | no limit | 30.053 | dB | tt | 28.583 | 31.504 | measured on the schematic (stretch) |
| Bounding box of the drawn first stage, reported only | no limit | 32182 | um2 | the bounding box of pga1 | 32182 | 32182 | measured (stretch) |
| Share of samples whose trimmed output offset at 30 dB is at most 20 mV (38 of 40), code found at 25 C by an eight-step DC search | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| Standard deviation of the output offset at 30 dB before trim, reported only | no limit | 68.685 | mV | ss_cold, sigma of 40 samples | 68.685 | 68.878 | measured on the schematic (stretch) |
| Clock cycles from trim start to done, whole circuit with the logic in d_cosim, typical | at most 40 | 37 | cycles | tt | 37 | 37 | met on the schematic |
| Clock cycles from trim start to done, whole circuit with the logic in d_cosim | at most 40 | 37 | cycles | tt | 37 | 37 | met on the schematic |
| Output offset at 30 dB after the circuit's own trim, whole circuit with the logic in d_cosim, typical | at most 20 | 1.0816 | mV | tt | 1.0816 | 1.0816 | met on the schematic |
| Output offset at 30 dB after the circuit's own trim, whole circuit with the logic in d_cosim | at most 20 | 2.9374 | mV | ss_cold | 0.67823 | 2.9374 | met on the schematic |
| THD at 0.4 Vppd output, 2 MHz, 30 dB | at most -40 | -68.588 | dBc | ss_cold | -69.497 | -68.588 | met on the schematic |
| Supply power, enabled, at the gain setting that draws most | at most 6 | 4.7331 | mW | tt | 4.7331 | 4.7331 | met on the schematic |
| Phase margin of the output common-mode loop, worst gain setting | at least 55 | 67.642 | deg | ff_cold | 67.642 | 77.379 | met on the schematic |
| Phase margin of the first stage's feedback loops, differential and common mode, worst gain setting | at least 45 | 54.153 | deg | ff_hot | 54.153 | 83.791 | met on the schematic |
| Phase margin of the second stage's feedback loops, differential and common mode, worst gain setting | at least 45 | 63.219 | deg | ss_hot | 63.219 | 66.739 | met on the schematic |
| Real-number model's trim code against the transistor-level code | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate, routed | at least 0 | 17.917 | ns | tt | 17.917 | 17.917 | met |
| Worst hold slack at the slow and fast corners, 5% derate, routed | at least 0 | 0.1292 | ns | tt | 0.1292 | 0.1292 | met |
| Routing and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred offset of the clocked quantizer after auto-zero, each mismatch sample; half a code of the offset budget | at most 1.6 | 0.59375 | mV | ss_cold sample 2 | 0.03125 | 0.59375 | met on the schematic |
| Worst step of the trim DAC at a major carry, less one LSB of its own range, from the DAC alone into the first stage's input levels | at most 0.5 | 0.00056637 | LSB | ss_hot | 0.00014342 | 0.00056637 | met on the schematic |
| Standard deviation of the output offset at 30 dB with the 25 C code held and a 1.6 kOhm source in place of 2 kOhm, reported only | no limit | 13.557 | mV | ss_cold, sigma of 40 samples | 12.856 | 13.557 | measured on the schematic (stretch) |
| Standard deviation of the output offset at 30 dB with the 25 C code held and a 2.4 kOhm source in place of 2 kOhm, reported only | no limit | 8.5594 | mV | ss_cold, sigma of 40 samples | 8.5594 | 10.495 | measured on the schematic (stretch) |
| Input-referred noise current at 30 dB, 10 kHz to 25 MHz, source noise left out; an estimate from .noise with the quantizer idle, reported only | no limit | 60.32 | nA | tt | 56.128 | 64.686 | measured on the schematic (stretch) |
| Every sample of the trimmed-offset run is a working amplifier at 25 C and at the corner: a code step of 0.5 to 2 times 3.16 mV and the output common mode within 100 mV of VDD/2 | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| After trim the written-back neighbouring code moves Vod by 0.5 to 2 times 3.16 mV and the output common mode is within 100 mV of VDD/2 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Furthest that a node of the DAC goes below vss or above vdd between en and the trim | at most 300 | 233.71 | mV | ss_cold | 74.224 | 233.71 | met on the schematic |
| Output common mode minus VDD/2 after trim | at least -50, at most 50 | 19.705 | mV | ss_cold | -2.8891 | 19.705 | met on the schematic |

## Commands

`make sim` runs the whole chain at typical: en rises, the logic trims in
d_cosim with 1.5 uA on the input, and it prints the code, the cycles the trim
took and the offset after trim. `make test` is the CI: it builds the logic and
the layout, runs the project's own tests (figure and record scripts, the bench
libraries against known answers, the logic bench around the model, a d_cosim
smoke deck), then `signoff run` on every configuration in signoff/.

The pair's configuration, signoff/pair.toml, carries its own rows (kind models,
the channel's five corners). `make test` runs it beside the channel's two.

`make layout` writes build/gds/pga1.gds, which is never committed;
signoff/pga1.toml checks its DRC and LVS and simulates the extracted netlist on
its own bench. `make flow` runs the control logic's flow into build/flow and
prints its slacks and violations.

These are the recorded runs, too long for CI; their results are in runs/,
failures too:

| Target | Record |
|---|---|
| `make headroom` | Vds - Vdsat of every signal device at ss_cold |
| `make offset200` | the offset bench with 200 samples at ss_cold and ss_hot, and its per-sample figures (`make offset200-csv`) |
| `make crossed`, `make crossed-offset` | the benches at crossed corners, on a copy of the project with benches/crossed_corners.toml |
| `make model-records` | the model's trim over the whole input range, and its trimmed offset over 1,000 draws from the 200-sample runs' spread |
| `make gain40` | the gain bench with 40 samples at tt, ss_hot and ff_hot, and its per-sample steps |
| `make pair40` | the pair's matching (iq) and offset benches with 40 samples at ss_cold and ss_hot, against CI's 8 and 10, with per-sample figures |
| `make iq-attempts` | the samples of `make pair40` that missed in iq, judged at 25 C, searched one decision at a time, and with pga2's feedback switches four times wider |

`make model-records` also writes model/typical.txt (`make model-typical`), the
parameters of its tt run of the model bench, which the logic bench uses. `make characteristics` writes
doc/characteristics.rst, the datasheet's table at each corner, from the spec
values of a signoff run. `make plots` draws the datasheet's curves into doc/
from runs of the response, chain and gain benches and the 200-sample offset
runs; it installs matplotlib from PyPI into build/venv first.

## Tools

`signoff` is a tool that this project needs; it is not part of it. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, signoff/pending, which CI prints. Besides
signoff the project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
Python 3 with KLayout's module (klayout.db, from PyPI where it is missing), the
sky130A PDK under `PDK_ROOT` and the OpenROAD flow scripts under `FLOW_HOME`
(Yosys, OpenROAD and OpenSTA); `make` stops with a message when one of them is
missing. signoff runs KLayout, Magic and Netgen for the layout's checks.
`make plots` needs matplotlib, which it installs from PyPI.

## Documents

- doc/datasheet.rst: pins, operating conditions, the electrical characteristics
  at each corner, the trim procedure, noise, start-up, the logic and the model.
- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: each design failure met, with cause and fix.
