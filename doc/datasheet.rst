VARBIC datasheet
================

VARBIC is one receive IF channel for a 77 GHz FMCW radar transceiver in
SKY130. It amplifies the differential output current of the mixer (2 kOhm
Norton impedance) by 0 to 30 dB in 6 dB steps into a 2 x 1 kOhm resistive
load, with at least 25 MHz of bandwidth at 30 dB. Gain is the differential
output voltage over the input current times 2 kOhm. An on-chip search of eight
decisions trims the output offset through an 8-bit current DAC at the first
stage's input, and the tester reads the code out and can write it back.

The two stages are common-gate current amplifiers with current feedback. The
first stage is all NMOS (x1, x2, x4) and the second all PMOS in its signal path
(x1 to x8), each with a gain of 1 + 2 R_F / R_E set by switched ratios of
identical res_high_po units. A clocked, auto-zeroed quantizer reads the output
sign for the search. The control logic is synthesised from rtl/control.sv with
sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - inp, inn
     - in
     - near 0.35 V, held by the IP
     - mixer current; positive current into inp gives a positive output
   * - outp, outn
     - out
     - common mode VDD/2, 0.4 Vppd at 2 MHz
     - differential output
   * - iref
     - in
     - 10 uA into the pin, 0.8 to 1.0 V
     - reference current, constant over temperature
   * - en
     - in
     - CMOS, VDD
     - high enables; low turns every current off
   * - g[2:0]
     - in
     - CMOS, VDD
     - gain code: 0 to 5 give 0 to 30 dB, 6 and 7 give 30 dB
   * - clk
     - in
     - CMOS, VDD
     - 10 MHz trim clock
   * - rst_n
     - in
     - CMOS, VDD
     - asynchronous reset, active low
   * - trim
     - in
     - CMOS, VDD
     - a rising edge starts one search
   * - trim_done, code[7:0]
     - out
     - CMOS, VDD
     - search finished; the code found
   * - code_in[7:0], code_load
     - in
     - CMOS, VDD
     - code_load high for one clock loads code_in into the DAC
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for the analog blocks and the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Reference current
     - 10 uA into iref
   * - Clock
     - 10 MHz, only needed for a trim
   * - Source
     - the mixer, 2 kOhm Norton impedance and up to 0.5 pF on each pin
   * - External load
     - up to 1 pF on each output

The figures of this datasheet are taken with 1 pF on each output, and the
phase margins of the channel's loops are the worst of no load and 1 pF. The
output common-mode loop is compensated on the load's centre tap inside the IP,
so it needs no external load to be stable.

Gain setting
------------

.. list-table::
   :header-rows: 1

   * - g
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5, 6, 7
   * - first stage
     - x1
     - x2
     - x4
     - x4
     - x4
     - x4
   * - second stage
     - x1
     - x1
     - x1
     - x2
     - x4
     - x8
   * - gain (dB)
     - 0
     - 6.02
     - 12.04
     - 18.06
     - 24.08
     - 30.10

.. image:: gain_response.png

The curves of this datasheet are drawn by ``make plots`` (doc/plots.py) from
signoff sim runs of the response, chain and gain benches on the circuits of
commit c1eb3fa, and from the 200-sample offset runs of
runs/offset200_ss_cold.txt and runs/offset200_ss_hot.txt.

Electrical characteristics
--------------------------

The table comes from one sign-off run, named in its first line, at the five
corners of the specification: tt (1.8 V, 25 C), ss_cold and ss_hot (1.62 V,
-40 and 125 C, resistors and capacitors high) and ff_cold and ff_hot (1.98 V,
-40 and 125 C, low). An empty cell is a corner at which the row is not stated.
The last column says where each figure comes from. Every figure of the chain
simulates the first stage extracted from its layout and the other five blocks
from their schematics with junction areas and estimated wire loads. The
offset rows use 40 fixed-seed mismatch samples at each slow corner, with the
code found at 25 C and held at the corner. The noise is .noise about the idle
operating point, so for a clocked circuit it is an estimate.

.. include:: characteristics.rst

The drawn first stage alone (signoff/pga1.toml) is clean in DRC, matches its
schematic in LVS, and its own gain steps on the extracted netlist are within
the same 0.3 dB.

.. image:: step_error.png

Offset and trim
---------------

Before trim the output offset at 30 dB has a sigma of about 80 mV at the slow
corners (200 mismatch samples each, runs/offset200_ss_cold.txt and
runs/offset200_ss_hot.txt). The search brings every one of those samples within
20 mV at the corner with the code found at 25 C: the worst is -13.6 mV at
ss_cold and -17.2 mV at ss_hot, with sigmas of 5.1 and 5.9 mV. One sample at
ss_cold (68) counts as a miss all the same: its output common mode sits 104 mV
above VDD/2 at -40 C, at the end of the common-mode loop's range, against a
spread of 22 mV mean and 15 mV sigma. The 40-sample rows of the table are the
specification's.

.. image:: offset_trim.png

The real-number model extends this where transistor runs would take too long
(``make model-records``). With its parameters from the block runs at ss_cold
and ss_hot, the spread of the 200-sample runs, and the estimated output noise
of 3.8 and 4.6 mV rms added to every decision, 998 and 993 of 1,000 draws end
within 20 mV (runs/model_offset1000.txt). The noise is larger than one code
(3.2 mV), so the last decision or two of a search can go either way, which
shows as about 1 mV more sigma after trim than without noise. Over the whole
input range the model's trim reaches all 256 codes, monotonic, at 48.9 to
49.7 nA of input current a code, from -6.2 to +6.3 uA (runs/model_trim_range.txt).

The search starts on the first clock edge after a rising edge of trim has passed
a two-flop synchroniser. It holds the stages at 30 dB whatever g is, so one
code is 3.2 mV at the output, and takes eight decisions from mid-code, four
clock cycles each (settle, auto-zero, amplify, strobe). trim_done rises 37
clock periods after trim, and the decode of g returns.

.. image:: trim_transient.png

A code is valid only for the source impedance it was found with. Shorted inputs
put the first stage's Vgs mismatch across a few ohms and drive the search to a
rail, and open inputs leave out the offset that the 2 kOhm source converts.
With the 25 C code held, a 1.6 kOhm source in place of 2 kOhm gives a trimmed
offset sigma of 14 to 15 mV (worst 49 mV of 200 samples), and a 2.4 kOhm
source 9.5 to 13 mV (worst 40 mV), against 5 to 6 mV with the source the code
was found with (200 samples at each slow corner, runs/offset200_ss_cold.csv
and runs/offset200_ss_hot.csv). The tester therefore trims with the application's mixer
connected and quiet:

1. Connect the mixer with no RF input (zero Norton current, its 2 kOhm across
   the inputs). Hold the die at 25 C.
2. Assert en, release rst_n and run clk at 10 MHz. Wait 5 us for the DAC and
   the loops to settle.
3. Raise trim and wait for trim_done (at most 40 clock cycles).
4. Read code[7:0] and store it.
5. Check the offset hot and cold with the code held, writing it back through
   code_in and code_load after any reset or power cycle.

Noise
-----

At 30 dB and tt the input-referred noise current is about 14.7 pA/rtHz at
1 MHz, against 2.9 pA/rtHz of the 2 kOhm source itself, and 60 nA rms from
10 kHz to 25 MHz with the source's own noise left out (noise bench,
benches/noise.sp). That is 3.7 mV rms at the output at tt and 4.6 mV at
ss_hot. ngspice has no periodic noise analysis, so these are estimates from
.noise about the operating point with the quantizer idle.

Start-up
--------

When en rises, the bias lines, the DAC and the two stages' loops start
together, and for a short time the first stage's feedback pulls the input
pins up through R_F before the input sinks have their current. The mixer's
outputs must stand this excursion. The chain bench (en at 0.2 us, trim at
3 us, the whole chain with the logic in d_cosim) prints the highest voltage of
either input pin and either output between en and the trim; in the release
run of commit 4186bba, on the extracted first stage:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - inp, inn peak (V)
     - 1.68
     - 1.58
     - 1.10
     - 1.93
     - 1.42
   * - outp, outn peak (V)
     - 1.42
     - 1.28
     - 1.18
     - 1.88
     - 1.88
   * - DAC nodes, lowest and highest (V)
     - -0.14, 1.86
     - -0.23, 1.71
     - -0.13, 1.69
     - -0.11, 2.03
     - -0.07, 2.03

The pins stay within the supply, and every node of the DAC within 0.3 V of the
rails. By the trim, 2.8 us after en, the chain is linear at every corner (one
code moves the output by 2.7 to 3.7 mV, and the output common mode is within
20 mV of VDD/2), so the 5 us wait of the trim procedure has margin. The
excursion is stated, not reduced: holding the inputs down would take a change
in the first stage's start-up order and a new layout.

Control logic
-------------

rtl/control.sv is synthesised, placed and routed with the stock OpenROAD flow
on sky130_fd_sc_hd (flow/run.sh) and timed with its extracted parasitics at
ss_100C_1v60 and ff_n40C_1v95, each corner alone, with a 5 % derate. The
tester's pins are constrained to 30 ns after the clock and the analog side to
half the period. The figures are those of the flow bench in the run named
above the electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack
     - 17.92 ns
   * - Worst hold slack
     - 0.129 ns
   * - Routing and antenna violations
     - 0
   * - Cell area after synthesis
     - 1768 um2 (178 cells, 37 flip-flops), die 73 x 73 um

The logic's own testbench (benches/logic_tb.sv) runs the logic around the
chain's real-number model with the typical parameters. It trims eleven inputs
from every gain code, checks every cycle of each search, the code readout,
code_in and code_load, a trim held high through reset, a second trim and en
toggled, and counts the logic's output bits that are ever unknown after reset.

Model
-----

model/varbic_model.sv is a real-number SystemVerilog model of the chain from
the DAC to the quantizer: the first stage's current gain and pole at each
setting, the second stage's transresistance and pole, the input-referred
offset of each stage with the DAC at mid-scale, the DAC's current at code 0
and the current of each bit, the quantizer's threshold after auto-zero, and the
output swing. model/varbic_chip.sv puts it together with rtl/control.sv, so the
model trims itself as the chip does. The model bench (benches/model.py) takes
every parameter from block runs at the corner, trims in the model, and runs
the eight-step DC search on the transistors for the same inputs (1.5 uA and
-4 uA); the model's code and the transistors' agree to the code at every
corner in the run named above.

I/Q pair
--------

The pair is two of the channels above, I and Q, for the radar's complex IF,
on one bias (one iref pin) and one supply. Each channel has two trims of its
own outside the chain. The gain trim sits in each input lead, between the pin
and the first stage's input X1, and divides the mixer's current against its
2 kOhm source. The phase trim switches capacitance onto each output to vss and
moves the output pole. Q's trims take the codes and I's their complement, so one
code word sets the mismatch of the pair either side of balance. Each gain
setting uses other R_E units and has its own mismatch, so the control logic
(rtl/control_iq.sv) holds a gain code and a phase code for each of the six
settings and applies the entry of the setting in use. Both offset searches run
in step, each on its own quantizer and DAC, in the same 37 clock cycles as the
single channel.

Pins of the pair
~~~~~~~~~~~~~~~~

The pins not listed are those of the single channel, shared by both channels
(en, g[2:0], clk, rst_n, trim, iref, vdd, vss).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - inp_i, inn_i, inp_q, inn_q
     - in
     - near 0.3 to 0.45 V, held by the IP
     - each channel's mixer current, 2 kOhm Norton
   * - outp_i, outn_i, outp_q, outn_q
     - out
     - common mode VDD/2, 0.4 Vppd at 2 MHz
     - each channel's differential output
   * - tab_addr[2:0], tab_data[10:0], tab_write
     - in
     - CMOS, VDD
     - write the trim codes of one gain setting (below)
   * - code_i[7:0], code_q[7:0], trim_done
     - out
     - CMOS, VDD
     - each channel's offset code; both searches finished
   * - code_in[7:0], load_i, load_q
     - in
     - CMOS, VDD
     - load_i or load_q high for one clock loads code_in into that channel's DAC

Trim table
~~~~~~~~~~

The table has one entry per gain setting, written on a rising clock edge while
tab_write is high. Reset sets every entry to mid-scale. The entry in use
follows the stage selects that the logic drives, so the 30 dB entry is applied
for the whole of an offset search whatever g is, and g = 6 and 7 use entry 5.
A write takes effect at once, also to the entry in use, so the table is loaded
before a trim.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Reset
     - Function
   * - tab_addr
     - 3
     - 
     - entry 0 to 5, the gain setting; 6 and 7 are ignored
   * - tab_data[10:5]
     - 6
     - 32
     - gain code c: Q's gain trim at c, I's at 63 - c; Q's gain rises with c
   * - tab_data[4:0]
     - 5
     - 16
     - phase code p: Q's phase trim at p, I's at 31 - p; Q lags more as p rises

The gain trim of one lead is a number of identical units in parallel, each a
res_high_po resistor of about 3.7 kOhm at tt with an NMOS switch of a tenth of
its resistance: 32 + j units below code 32 and 65 + 3 j from there (j the low
five bits of the code), 32 to 158 in all, so R_T runs from about 115 Ohm to
23 Ohm at tt and stays at or below 146 Ohm at every corner. The two slopes keep
the pair's steps within a factor of 1.6 of each other. The phase trim is five
binary-weighted groups of 10 fF MIM units (one 2.09 x 2.09 um unit repeated),
0.30 pF per output at code 31 at tt. Its pair step is 0.069 degrees at 10 MHz
at tt, 0.092 to 0.099 at ss and 0.048 to 0.051 at ff, because it follows the
output resistor and the MIM capacitance together. Neither trim draws current.

Trim procedure of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain and phase codes are found first, because the offset of a channel
depends on its gain code (the first stage's Vgs mismatch drives its current
into 2 kOhm plus twice R_T). At 25 C, with both mixers connected:

1. Drive both channels' inputs with the same tone current, in phase.
2. For each gain setting g = 0 to 5, set g and find the gain code by six
   decisions at 1 MHz, from the top bit: write the trial code into entry g with
   the phase code at 16, and keep the trial bit while |Vod_q| is below
   |Vod_i|. Then find the phase code by five decisions at 10 MHz with that gain
   code in place, keeping a trial bit while Q's output leads I's. Write both
   into entry g.
3. Remove the tone (mixers quiet) and run the offset trim as for one channel:
   raise trim, wait for trim_done, read code_i and code_q.
4. Store the table and the two codes. After a reset or power cycle write the
   table through its port and the codes through code_in with load_i and
   load_q.

The phase trim matches the two channels' delays: their mismatch comes from
their poles, so it grows with frequency, and so does the trim's correction. A
constant quadrature error of the LO is not an IF mismatch, and the phase trim
does not correct it.

Matching of the pair
~~~~~~~~~~~~~~~~~~~~

Before trim, Q against I at 25 C has a sigma of 0.12 to 0.17 dB at 1 MHz and
0.15 to 0.22 degrees at 10 MHz over the six settings, the largest at 30 dB (200
mismatch samples at ss, ``make iq200``, runs/iq200.txt, with the per-sample
figures in runs/iq200_ss_cold.csv and runs/iq200_ss_hot.csv; each sample's
mismatch draw is the same at both corners, so the figures before trim are too).
The trim procedure above, run by the iq bench on every sample at 25 C and at
every setting, finds the codes; the pair is then judged at the corner's
temperature with the codes held:

.. list-table::
   :header-rows: 1

   * - 200 samples, every setting, 1 to 25 MHz
     - ss_cold (-40 C)
     - ss_hot (125 C)
   * - gain mismatch within 0.1 dB
     - 187 of 200, worst 0.288 dB
     - 197 of 200, worst 0.168 dB
   * - phase mismatch within 0.5 degrees
     - 189 of 200, worst 0.88 degrees
     - 191 of 200, worst 0.69 degrees
   * - both
     - 186 of 200
     - 189 of 200
   * - image rejection, worst sample
     - 35.6 dB
     - 39.7 dB
   * - image rejection, median sample
     - 52.3 dB
     - 50.4 dB

Every sample had both channels working before trim (own gain within 2 dB of
6.02 dB a setting, output common mode within 100 mV of VDD/2), its codes off
the ends of both trims and both trims' sizes within 0.5 to 2 times nominal. The
25 samples that missed, and three that passed at each corner, were run again
with the bench's later check of both channels at the corner with the codes held
(``make iq200-recheck``, runs/iq200_recheck.txt): all work there (own gain
within 1.06 dB of nominal, output common mode within 63 mV of VDD/2), with the
same figures. The worst image rejection, 35.6 dB at 1 MHz and 30 dB, is sample 141 at ss_cold,
the largest gain residue of the run.

.. image:: iq_mismatch.png

.. image:: image_rejection.png

The curves (``make plots-pair``, from the same run, summary in
runs/iq200_summary.txt) show that the gain mismatch after trim is nearly flat
over frequency, while the phase mismatch grows with it, as a difference of
delay does, so the misses of the phase row are at the top of the band. The
pair therefore misses its matching rows (at most 0.1 dB and 0.5 degrees in 95 %
of samples) at ss_cold, by 6 and 2 samples of 200, and meets the phase row at
ss_hot (191 of 200); both rows stand in signoff/pending as out of reach.
Judged at 25 C with the same codes, the three samples that miss most (ss_cold
141 and 40, ss_hot 132) are within 0.058 dB and 0.31 degrees, so the trims do
their work and the misses are each channel's own drift between the trim and
the corner. At ss_cold most of it comes from the second stage's PMOS switches
in R_E and R_F, which have only 0.23 V of overdrive at -40 C: with them four
times wider, the two ss_cold samples come within 0.069 dB and 0.34 degrees.
The phase drift at ss_hot (0.73 degrees at 25 MHz in sample 132 with the wide
switches) does not follow those switches (runs/iq_attempt_at25c.txt and
runs/iq_attempt_wide.txt). Taking every decision on its own AC run of the pair
(ss_cold 40 only; the runs of the other two ran out of memory) gave the same
gain codes and one phase code more at 30 dB, and still missed
(runs/iq_attempt_literal.txt).

The pair model shows what the trims themselves leave when there is no drift
(``make pair-model-records``, runs/pair_model_draws.txt). 1,000 draws of the
twelve pre-trim figures (gain and phase at each setting), from the means and
covariance of the 200 ss_cold samples of ``make iq200``, go into Q's tone and
output load. The model then runs the trim procedure through control_iq's table
port at every setting and is judged from 1 to 25 MHz in the same model. With
the block runs' parameters at tt, ss_cold and ss_hot, all 1,000 draws end
within both limits at every setting with their codes off the ends, with worst
residues of 0.061, 0.065 and 0.097 dB and 0.17, 0.22 and 0.26 degrees and a
worst image rejection of 48.7, 48.5 and 44.8 dB. So the trims' steps and
ranges meet the limits, and the misses of the transistor runs above come from
the drift between 25 C and the corner, which the model leaves out.

Offset of the pair
~~~~~~~~~~~~~~~~~~

The offset code depends on the gain code in place during the search, by up to
four codes between the ends of the gain trim (sigma 1.4 codes). With the table
loaded before the search, as the procedure does, every one of 40 samples at
each slow corner is within 20 mV at both ends of the gain trim: worst -14.0 mV
at ss_cold and 13.9 mV at ss_hot, sigma 4.2 to 5.2 mV (``make pair40``,
runs/pair_offset40.txt; each sample is one channel of the pair, with its gain
code at 0 and at 63, which are Q's and I's states at either end).

Logic of the pair
~~~~~~~~~~~~~~~~~

control_iq has its own testbench (benches/logic_iq_tb.sv) around the pair
model with the typical parameters. Both searches run from every gain code, g = 0
first, with I and Q at different input currents and the 30 dB entry set apart
from mid-scale, and every cycle of both is checked: both channels' selects and
quantizer phases, each decision against its own channel's output, and the codes
that the table drives, for the 30 dB entry during the search and the active
setting's before and after it. The testbench writes the table through its port
and reads every entry back through gcode and pcode and through the complement
that reaches I's trims, writes during a search and to the unused addresses 6
and 7, loads code_in into each channel alone and into both, holds trim high
through reset, resets during a search, trims twice and toggles en. It counts
the logic's output bits that are ever unknown after reset.

control_iq goes through the same flow script as control (flow/run.sh with the
design named, constraints in flow/constraint_iq.sdc: the same clock, delays and
loads, gcode and pcode counted as analog outputs). From the flow_iq bench in the
release runs of commits a352ccc, eec3bb0 and 4186bba, which gave the same
figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack
     - 15.90 ns
   * - Worst hold slack
     - 0.117 ns
   * - Routing and antenna violations
     - 0
   * - Cell area after synthesis
     - 6385 um2 (573 cells, 136 flip-flops), die 137 x 137 um

The worst setup path runs from g through the selects and the table's read to
pcode, with the 20 ns that the port budgets leave, as control's path from g to
the selects does.

Model of the pair
~~~~~~~~~~~~~~~~~

With TRIMS set, model/varbic_model.sv is one channel of the pair, and
model/varbic_pair_chip.sv puts two of them with rtl/control_iq.sv, Q's trims on
the table's codes and I's on their complement. The trims enter as the circuit
has them:

- R_T of one lead is the inverse of the conductances of the branches that the
  code turns on: the 32 always on, those of each bit, and from code 32 the
  extra branches of each low bit.
- The mixer's current reaches X1 in the share D = Z / (Z + 2 (R_T + Z_in1)),
  with Z the 2 kOhm source in parallel with the pins' capacitance and Z_in1 the
  first stage's input impedance, r_in1 + j omega l_in1. The pin carries the
  mixer's 0.5 pF and the gain trim's switches that are on, in proportion to the
  trim's conductance. The chain's a1 was taken with the source straight on X1,
  so the model takes D against its value at R_T = 0.
- The phase trim's capacitance, with the output resistance r_out, adds its time
  constant to the second stage's pole: tau2 = 1 / (2 pi f2) + r_out C_trim.

The pair model bench (benches/pair_model.py) takes every parameter from block
runs at the corner: the channel's stage, DAC and quantizer runs as for one
channel, pga1's input impedance at 10 MHz, pga2's output resistance at each
setting, the gain trim's conductance and pin capacitance with its leads at X1's
level (twelve codes for the branches and four that check their sum, within
0.002 %), and the phase trim's capacitance at each bit at the output common
mode. It then runs the trim procedure's eleven decisions at
30 dB in the model, through control_iq's table port, and on the transistors,
one AC run of the whole pair for each decision, with Q's tone 0.3 dB above
I's and 100 fF more on each of Q's outputs, the same in both. In the release
runs of commits a352ccc, eec3bb0 and 4186bba (the same codes) the model's
codes equal the transistors' at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain code, model and transistors
     - Phase code, model and transistors
   * - tt
     - 18 and 18
     - 9 and 9
   * - ss_cold
     - 20 and 20
     - 10 and 10
   * - ss_hot
     - 21 and 21
     - 11 and 11
   * - ff_cold
     - 15 and 15
     - 7 and 7
   * - ff_hot
     - 17 and 17
     - 8 and 8

The model's own trim steps at 30 dB, from the same block runs
(pair_model_trims in the same run), are 0.017 to 0.038 dB for the gain trim
pair at 1 MHz and 0.047 to 0.096 degrees for the phase trim pair at 10 MHz over
the corners, against the trims' own rows of at most 0.05 dB and 0.12 degrees.

Noise cost of the gain trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain's own noise enters at X1, behind the gain trim, so referred to the
mixer it grows with R_T, and R_T adds its own thermal noise. The pair's noise
bench (.noise about the idle operating point, so an estimate) gives Q's
input-referred noise current at 30 dB, 10 kHz to 25 MHz, source noise left out:
65.9 nA with R_T at its highest (code 0) and 61.5 nA at its lowest (code 63) at
tt, 72.4 and 66.1 nA at ss_hot. The single channel gives 60.3 and 64.5 nA, so
the trim costs 0.2 to 1.0 dB (both from the release runs of commits a352ccc,
eec3bb0 and 4186bba, which gave the same figures).

Electrical characteristics of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from the pair's sign-off run named in its first line, at the
same five corners as the channel's. Each channel is simulated with its trims at
both ends of their codes, the first stage extracted and the other blocks from
their schematics. The matching rows use 8 fixed-seed mismatch samples at each
slow corner and the offset row 10, with the codes found at 25 C and held at the
corner. The trims' own rows come from the two trims alone into the first
stage's input level and the channel's output load. The common-mode loop's
margin is the worst of no load and 1 pF on each output, at both ends of the
phase trim.

.. include:: characteristics_pair.rst

One channel alone draws 4.73 mW (the channel's table). Crosstalk from I to Q
through the shared bias, with I driven and Q quiet, is at
the AC run's numerical floor (-298 dB) with ideal supplies; coupling through
the supply and substrate is not modelled.
