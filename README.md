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
| cmfb | circuits/cmfb.spice | holds the load's centre tap at VDD/2 through part of the output sinks, compensated by 7.3 pF on that tap |
| dac | circuits/dac.spice | 255 PMOS units of 50 nA steered to inp or inn, with a common-mode return |
| quantizer | circuits/quantizer.spice | auto-zeroed preamplifier and regenerative latch, q rail to rail |
| chain | circuits/chain.spice | the analog top, and an open form for the loop benches |
| control | rtl/control.sv | search, gain decode, quantizer phases, code readout and load |
| pga1 layout | layout/pga1.py | klayout.db script of the drawn core, pga1 with its switches and feedback resistors |
| model | model/varbic_model.sv | real-number model of the chain from the DAC to the quantizer |
| chip model | model/varbic_chip.sv | the model with rtl/control.sv, as the IP's pins see it |
| flow | flow/run.sh | the stock OpenROAD flow of control or control_iq on sky130_fd_sc_hd, timed at ss_100C_1v60 and ff_n40C_1v95 |
| gtrim | circuits/gtrim.spice | the pair's gain trim: 32 to 158 parallel res_high_po units with NMOS switches in each input lead |
| ptrim | circuits/ptrim.spice | the pair's phase trim: five binary groups of 10 fF MIM units on each output, switched to vss |
| complement | circuits/complement.spice | the inverted trim codes for I |
| pair | circuits/pair.spice | the pair's top: one bias, two channels each with its trims, and an open form for the loop benches |
| control_iq | rtl/control_iq.sv | two searches in step and the table of trim codes per gain setting |
| pair model | model/varbic_pair_chip.sv | two channel models, each with its gain and phase trim, and rtl/control_iq.sv |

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

The chain's model gains both trims for the pair (model/varbic_model.sv with
TRIMS set): the gain trim divides the mixer's current between its 2 kOhm and
the two leads, 2k / (2k + 2 (R_T + Z_in1)), with R_T from the branches that a
code turns on, and the phase trim's capacitance adds its time constant with the
output resistance to the second stage's pole. The pair model bench
(benches/pair_model.py) takes each channel's parameters from block runs at the
corner, the gain trim's branch conductances and pin capacitance and the phase
trim's bit capacitances beside the stages' own runs, and finds the gain and
phase codes at 30 dB through control_iq's table port in the model and by the
same eleven decisions on the transistors, with Q's tone 0.3 dB above I's and
100 fF more on each of Q's outputs. control_iq has its own testbench around the
pair model (benches/logic_iq_tb.sv) and goes through the same flow script.

## Results

The tables are signoff's spec tables (build/release/NAME/spec/table.md) from
`make release` (`signoff run --release` on every configuration) of commit
4186bba in the working copy, on 2026-12-22; it took 24 minutes (1,415 s). The
verdict lines of each release run are in runs/release_NAME.txt, failures too.
signoff/varbic.toml and signoff/pga1.toml ended SIGNOFF PASS, and
signoff/pair.toml SIGNOFF OPEN, whose only open rows are the two matching rows
of signoff/pending, listed as out of reach with their three attempts; every
planted fault was caught. Worst is the worst over the row's corners (or over
the samples, for the mismatch rows); Least and Greatest span them. Every bench
simulates the pga1 netlist extracted from the current layout and the other
blocks from their schematics, so signoff labels those figures "on the
schematic". doc/datasheet.rst gives both tables at each corner.

The channel's three loop benches and the pair's common-mode loop bench run with
no external load and with 1 pF on each output, and each margin is the worst of
the two; the pair's also at both ends of the phase trim. The output common-mode
loop is compensated by 7.3 pF on the load's centre tap in cmfb
(doc/design_notes.rst, "Common-mode loop unstable with no external load").
That capacitor takes a mismatch draw of its own, so every device after cmfb in
the netlist draws other numbers than in earlier runs: the channel's quantizer,
and in the pair also I's phase trim and all of Q. The pair's mismatch rows here
are new samples of the same spread.

### The channel

The model's row compares the model's code with the transistors' search; the
logic and flow rows come from Icarus and the OpenROAD flow. signoff/pga1.toml
passed in the same run: DRC clean, LVS matched, and pga1's own gain steps on the
extracted netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst deviation of a 6 dB gain step from 6 dB, first stage extracted | at most 0.3 | 0.0727 | dB | ff_hot | 0.01364 | 0.0727 | met on the schematic |
| -3 dB bandwidth at 30 dB, first stage extracted | at least 25 | 32.569 | MHz | ss_hot | 32.569 | 38.842 | met on the schematic |
| -3 dB bandwidth at 30 dB at typical, first stage extracted | at least 40 | 44 | MHz | tt | 44 | 44 | met on the schematic (stretch) |
| Absolute gain at the 30 dB setting, reported only | no limit | 30.045 | dB | tt | 28.575 | 31.485 | measured on the schematic (stretch) |
| Bounding box of the drawn first stage, reported only | no limit | 32182 | um2 | the bounding box of pga1 | 32182 | 32182 | measured (stretch) |
| Share of samples whose trimmed output offset at 30 dB is at most 20 mV (38 of 40), code found at 25 C by an eight-step DC search | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| Standard deviation of the output offset at 30 dB before trim, reported only | no limit | 73.245 | mV | ss_cold, sigma of 40 samples | 73.245 | 74.287 | measured on the schematic (stretch) |
| Clock cycles from trim start to done, whole circuit with the logic in d_cosim, typical | at most 40 | 37 | cycles | tt | 37 | 37 | met on the schematic |
| Clock cycles from trim start to done, whole circuit with the logic in d_cosim | at most 40 | 37 | cycles | tt | 37 | 37 | met on the schematic |
| Output offset at 30 dB after the circuit's own trim, whole circuit with the logic in d_cosim, typical | at most 20 | 1.0804 | mV | tt | 1.0804 | 1.0804 | met on the schematic |
| Output offset at 30 dB after the circuit's own trim, whole circuit with the logic in d_cosim | at most 20 | 2.9355 | mV | ss_cold | 0.67635 | 2.9355 | met on the schematic |
| THD at 0.4 Vppd output, 2 MHz, 30 dB | at most -40 | -68.582 | dBc | ss_cold | -69.434 | -68.582 | met on the schematic |
| Supply power, enabled, at the gain setting that draws most | at most 6 | 4.7326 | mW | tt | 4.7326 | 4.7326 | met on the schematic |
| Phase margin of the output common-mode loop, worst gain setting and worst external load from 0 to 1 pF on each output | at least 55 | 65.813 | deg | ff_cold | 65.813 | 74.249 | met on the schematic |
| Phase margin of the first stage's feedback loops, differential and common mode, worst gain setting | at least 45 | 58.441 | deg | ff_hot | 58.441 | 83.585 | met on the schematic |
| Phase margin of the second stage's feedback loops, differential and common mode, worst gain setting | at least 45 | 63.63 | deg | ff_hot | 63.63 | 67.431 | met on the schematic |
| Real-number model's trim code against the transistor-level code | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate, routed | at least 0 | 17.917 | ns | tt | 17.917 | 17.917 | met |
| Worst hold slack at the slow and fast corners, 5% derate, routed | at least 0 | 0.1292 | ns | tt | 0.1292 | 0.1292 | met |
| Routing and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred offset of the clocked quantizer after auto-zero, each mismatch sample; half a code of the offset budget | at most 1.6 | 0.59375 | mV | ss_cold sample 2 | 0.03125 | 0.59375 | met on the schematic |
| Worst step of the trim DAC at a major carry, less one LSB of its own range, from the DAC alone into the first stage's input levels | at most 0.5 | 0.00037956 | LSB | ss_cold | 0.00020841 | 0.00037956 | met on the schematic |
| Standard deviation of the output offset at 30 dB with the 25 C code held and a 1.6 kOhm source in place of 2 kOhm, reported only | no limit | 13.85 | mV | ss_cold, sigma of 40 samples | 13.85 | 14.476 | measured on the schematic (stretch) |
| Standard deviation of the output offset at 30 dB with the 25 C code held and a 2.4 kOhm source in place of 2 kOhm, reported only | no limit | 10.084 | mV | ss_cold, sigma of 40 samples | 10.084 | 11.55 | measured on the schematic (stretch) |
| Input-referred noise current at 30 dB, 10 kHz to 25 MHz, source noise left out; an estimate from .noise with the quantizer idle, reported only | no limit | 60.29 | nA | tt | 56.065 | 64.546 | measured on the schematic (stretch) |
| Every sample of the trimmed-offset run is a working amplifier at 25 C and at the corner: a code step of 0.5 to 2 times 3.16 mV and the output common mode within 100 mV of VDD/2 | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| After trim the written-back neighbouring code moves Vod by 0.5 to 2 times 3.16 mV and the output common mode is within 100 mV of VDD/2 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Furthest that a node of the DAC goes below vss or above vdd between en and the trim | at most 300 | 226.05 | mV | ss_cold | 71.876 | 226.05 | met on the schematic |
| Output common mode minus VDD/2 after trim | at least -50, at most 50 | 19.597 | mV | ss_cold | -4.4829 | 19.597 | met on the schematic |

### The I/Q pair

The two matching rows miss at ss_cold, one sample of 8 each; their 200-sample
record (`make iq200`, runs/iq200.txt: 187 and 197 of 200 samples within 0.1 dB,
189 and 191 within 0.5 degrees at ss_cold and ss_hot, made with the bench of
commit eec3bb0, before cmfb's centre-tap capacitor and so on other draws) and
the three attempts are in signoff/pending, the rows listed as out of reach. The
model's row compares the codes of the trim procedure at 30 dB in the model and
on the transistors at every corner. The matching run checks both channels at
25 C before trim and at the corner with the codes held. The crosstalk row is
the numerical floor of an AC run through the shared bias with ideal supplies.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock cycles from trim start to done, both channels searching in step, whole pair with the logic in d_cosim | at most 40 | 37 | cycles | tt | 37 | 37 | met on the schematic |
| The table written through its port gives the 30 dB entry's gain and phase codes through the search and the entry of g = 2 after it | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| I channel's output offset at 30 dB after the pair's own trim, with 1.5 uA DC at its input | at most 20 | 2.7375 | mV | ff_hot | 0.83387 | 2.7375 | met on the schematic |
| Q channel's output offset at 30 dB after the pair's own trim, with -1.0 uA DC at its input | at most 20 | 3.7073 | mV | ss_hot | 0.12788 | 3.7073 | met on the schematic |
| I channel's output common mode minus VDD/2 after trim | at least -50, at most 50 | 19.591 | mV | ss_cold | -4.4921 | 19.591 | met on the schematic |
| Q channel's output common mode minus VDD/2 after trim | at least -50, at most 50 | 19.592 | mV | ss_cold | -4.559 | 19.592 | met on the schematic |
| After trim the neighbouring code written back to I moves its Vod by 0.5 to 2 times 3.16 mV and its output common mode is within 100 mV of VDD/2 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After trim the neighbouring code written back to Q moves its Vod by 0.5 to 2 times 3.16 mV and its output common mode is within 100 mV of VDD/2 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Share of samples whose gain mismatch after trim is at most 0.1 dB from 1 to 25 MHz at every setting, trims found at 25 C and in range | at least 0.95 | 0.875 |  | ss_cold, mean of 8 samples | 0.875 | 1 | missed on the schematic |
| Share of samples whose phase mismatch after trim is at most 0.5 degrees from 1 to 25 MHz at every setting, trims found at 25 C and in range | at least 0.95 | 0.875 |  | ss_cold, mean of 8 samples | 0.875 | 1 | missed on the schematic |
| Every sample of the matching run has both channels working before trim at 25 C and with the codes held at the corner (own gain within 2 dB of 6.02 dB a setting, output common mode within 100 mV of VDD/2), its codes off the ends and its trims moving by 0.5 to 2 times their nominal size | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| Standard deviation of the gain mismatch before trim at 30 dB, 1 MHz, 25 C, reported only | no limit | 0.19828 | dB | ss_cold, sigma of 8 samples | 0.19828 | 0.19828 | measured on the schematic (stretch) |
| Standard deviation of the phase mismatch before trim at 30 dB, 10 MHz, 25 C, reported only | no limit | 0.21898 | deg | ss_cold, sigma of 8 samples | 0.21898 | 0.21898 | measured on the schematic (stretch) |
| Image rejection after trim, each sample's worst from 1 to 25 MHz over the settings, reported only | no limit | 40.919 | dB | ss_cold sample 1 | 40.919 | 57.195 | measured on the schematic (stretch) |
| Pair model's gain and phase trim codes against the transistors' search at 30 dB, Q's tone 0.3 dB above I's and 100 fF more on each of Q's outputs | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| In the transistors' search of pair_model_code both channels work at mid-scale and the first step of each trim is 0.5 to 2 times its nominal size | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest step of the gain trim pair in the model at 30 dB, 1 MHz, Q at a code and I at its complement, from the block runs' branch conductances | at most 0.05 | 0.038431 | dB | ss_hot | 0.025494 | 0.038431 | met on the schematic |
| Smallest step of the gain trim pair in the model; positive, so the model's six-decision search is monotonic | at least 0.005 | 0.016708 | dB | ff_cold | 0.016708 | 0.025615 | met on the schematic |
| Largest step of the phase trim pair in the model at 30 dB, 10 MHz, from the block runs' bit capacitances | at most 0.12 | 0.095559 | deg | ss_hot | 0.046743 | 0.095559 | met on the schematic |
| Smallest step of the phase trim pair in the model; positive, so the model's five-decision search is monotonic | at least 0.02 | 0.046739 | deg | ff_cold | 0.046739 | 0.095546 | met on the schematic |
| Failed checks of the self-checking bench around the pair's model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the pair's logic unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the pair's logic at the slow and fast corners, 5% derate, routed | at least 0 | 15.904 | ns | tt | 15.904 | 15.904 | met |
| Worst hold slack of the pair's logic at the slow and fast corners, 5% derate, routed | at least 0 | 0.1167 | ns | tt | 0.1167 | 0.1167 | met |
| Routing and antenna violations of the pair's logic after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Share of samples whose trimmed output offset at 30 dB is at most 20 mV with the gain code at 0 and at 63, each code found at 25 C by an eight-step DC search with that gain code in place | at least 0.95 | 1 |  | ss_cold, mean of 10 samples | 1 | 1 | met on the schematic |
| Every sample of the pair's offset run is a working amplifier at both gain codes, at 25 C and at the corner | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| Largest step of the gain trim pair, Q at a code and I at its complement, from the two trims alone into the first stage's input level | at most 0.05 | 0.038517 | dB | ss_hot | 0.025718 | 0.038517 | met on the schematic |
| Smallest step of the gain trim pair; positive, so the six-decision search is monotonic | at least 0.005 | 0.016694 | dB | ff_cold | 0.016694 | 0.024531 | met on the schematic |
| Largest series resistance of a gain trim lead at any code, which sets its noise cost | at most 150 | 146.4 | Ohm | ss_hot | 93.733 | 146.4 | met on the schematic |
| Range of Q against I either side of balance, from the gain trim pair; four times the pre-trim mismatch's sigma of 0.14 dB | at least 0.56 | 0.60902 | dB | ff_cold | 0.60902 | 0.89178 | met on the schematic |
| Largest step of the phase trim pair at 10 MHz on the channel's output load | at most 0.12 | 0.098704 | deg | ss_hot | 0.047534 | 0.098704 | met on the schematic |
| Smallest step of the phase trim pair at 10 MHz; positive, so the five-decision search is monotonic | at least 0.02 | 0.047532 | deg | ff_cold | 0.047532 | 0.098683 | met on the schematic |
| Range of Q against I either side of balance at 10 MHz, from the phase trim pair | at least 0.6 | 0.73676 | deg | ff_cold | 0.73676 | 1.5298 | met on the schematic |
| Worst deviation of a 6 dB gain step from 6 dB, each channel with the trims at both ends, first stage extracted | at most 0.3 | 0.0727 | dB | ff_hot | 0.01379 | 0.0727 | met on the schematic |
| Absolute gain of I at the 30 dB setting, gain and phase codes at 0 (I's trims at their highest), reported only | no limit | 29.848 | dB | tt | 28.414 | 31.232 | measured on the schematic (stretch) |
| Absolute gain of I at the 30 dB setting, gain and phase codes at 63 and 31 (I's trims at their lowest), reported only | no limit | 29.112 | dB | tt | 27.804 | 30.301 | measured on the schematic (stretch) |
| Absolute gain of Q at the 30 dB setting, gain and phase codes at 0 (Q's trims at their lowest), reported only | no limit | 29.112 | dB | tt | 27.804 | 30.301 | measured on the schematic (stretch) |
| Absolute gain of Q at the 30 dB setting, gain and phase codes at 63 and 31 (Q's trims at their highest), reported only | no limit | 29.848 | dB | tt | 28.414 | 31.232 | measured on the schematic (stretch) |
| Lowest -3 dB bandwidth at 30 dB of either channel with the trims at both ends, first stage extracted | at least 25 | 32.45 | MHz | ss_hot | 32.45 | 38.133 | met on the schematic |
| Lowest -3 dB bandwidth at 30 dB of either channel with the trims at both ends, typical | at least 40 | 43.852 | MHz | tt | 43.852 | 43.852 | met on the schematic (stretch) |
| Worst THD of either channel at 0.4 Vppd output, 2 MHz, 30 dB, with the trims at both ends | at most -40 | -68.346 | dBc | ss_cold | -69.443 | -68.346 | met on the schematic |
| Phase margin of the first stage's loops in the pair, differential and common mode, worst setting and trim end | at least 45 | 50.68 | deg | ff_hot | 50.68 | 74.895 | met on the schematic |
| Phase margin of the second stage's loops in the pair, differential and common mode, worst setting, phase trim at its top end | at least 45 | 65.542 | deg | ff_hot | 65.542 | 71.732 | met on the schematic |
| Phase margin of the output common-mode loop in the pair, worst setting, phase trim at both ends and external load from 0 to 1 pF on each output | at least 55 | 65.642 | deg | ff_cold | 65.642 | 73.581 | met on the schematic |
| Supply power of the pair, enabled, at the gain setting that draws most | at most 12 | 9.3714 | mW | tt | 9.3714 | 9.3714 | met on the schematic |
| Q's output over I's at 2 MHz, 30 dB, I driven and Q quiet; small-signal, through the shared bias alone, reported only | no limit | -298.67 | dB | tt | -298.67 | -298.67 | measured on the schematic (stretch) |
| Input-referred noise current of Q at 30 dB, 10 kHz to 25 MHz, source noise left out, gain code 0 (R_T at its highest); .noise estimate, reported only | no limit | 65.938 | nA | tt | 65.938 | 72.378 | measured on the schematic (stretch) |
| Input-referred noise current of Q at 30 dB, 10 kHz to 25 MHz, source noise left out, gain code 63 (R_T at its lowest); .noise estimate, reported only | no limit | 61.46 | nA | tt | 61.46 | 66.148 | measured on the schematic (stretch) |
| Input-referred noise at gain code 0 over code 63, the cost of the gain trim's R_T, reported only | no limit | 0.61092 | dB | tt | 0.61092 | 0.78177 | measured on the schematic (stretch) |

## Commands

`make sim` runs the whole chain at typical: en rises, the logic trims in
d_cosim with 1.5 uA on the input, and it prints the code, the cycles the trim
took and the offset after trim. `make test` is the CI: it builds the logic and
the layout, then runs the project's own tests (figure and record scripts, the
bench libraries against known answers, the logic benches around the models, a
d_cosim smoke deck) beside `signoff run` on every configuration in signoff/.

The pair's configuration, signoff/pair.toml, carries its own rows (kind models,
the channel's five corners). `make test` runs it beside the channel's two.

CI's time: the three configurations run side by side on the 8 cores (`make
signoff`: -j 6 for the pair, 6 for the channel, 1 for pga1, so that no core
idles while one configuration is in its short fault stage), and the project's
own tests beside them. `.ci/run` of commit 2cd1d0d on a fresh clone beside the
shared folder, with an empty HOME, took 22 minutes (1,295 s) on 8 cores and
ended SIGNOFF PASS for the channel and pga1 and SIGNOFF OPEN for the pair,
with only the two out-of-reach matching rows open, every fault caught and the
project's own tests passed. Each mismatch bench runs fewer samples in CI than
in its record (`make offset200`, `make pair40`, `make iq200`).

`make release` runs `signoff run --release` on every configuration, on the same
shares of the cores as `make signoff`, and keeps each log's verdict lines in
runs/release_NAME.txt, failures too.

These are the recorded runs, too long for CI; their results are in runs/,
failures too:

| Target | Record |
|---|---|
| `make headroom` | Vds - Vdsat of every signal device at ss_cold |
| `make offset200` | the offset bench with 200 samples at ss_cold and ss_hot, and its per-sample figures (`make offset200-csv`) |
| `make crossed`, `make crossed-offset` | the benches at crossed corners, on a copy of the project with benches/crossed_corners.toml |
| `make model-records` | the model's trim over the whole input range, and its trimmed offset over 1,000 draws from the 200-sample runs' spread |
| `make gain40` | the gain bench with 40 samples at tt, ss_hot and ff_hot, and its per-sample steps |
| `make pair40` | the pair's matching (iq) and offset benches with 40 samples at ss_cold and ss_hot, against CI's 8 and 10, with per-sample figures; runs/iq40* come from the matching bench before the quantizers were held (doc/design_notes.rst) |
| `make iq-attempts` | the samples of `make iq200` that missed most, judged at 25 C, searched one decision at a time, and with pga2's feedback switches four times wider, one record each |
| `make iq200` | the iq bench with 200 samples at ss_cold and ss_hot (IQ_SAMPLES sets fewer, and the files carry the count), with per-sample figures (`make iq200-csv`); it runs alone, each whole-pair run holding about 2 GB |
| `make iq200-recheck` | the samples of `make iq200` that missed, and the first three that passed at each corner, again with the bench as it is, with each channel's own gain and common mode before trim and with the codes held at the corner |
| `make pair-model-records` | the pair model's block runs at tt, ss_cold and ss_hot, and its gain and phase trims at every setting over 1,000 draws from the 200-sample spread |

`make model-records` also writes model/typical.txt (`make model-typical`), the
parameters of its tt run of the model bench, which the logic bench uses, and
`make pair-model-records` writes model/typical_pair.txt (`make
pair-model-typical`) for the pair's logic bench. `make characteristics` writes
doc/characteristics.rst, the datasheet's table at each corner, from the spec
values of a signoff run. `make plots` draws the datasheet's curves into doc/
from runs of the response, chain and gain benches and the 200-sample offset
runs; it installs matplotlib from PyPI into build/venv first. `make plots-pair`
draws the pair's mismatch and image rejection curves from the samples of
`make iq200` and writes their summary to runs/iq200_summary.txt.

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
  at each corner, the trim procedure, noise, start-up, the logic and the model,
  for the channel and for the pair.
- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: each design failure met, with cause and fix.
