Design review
=============

Findings R1 to R8 come from the review of the plan against the specification,
made before the design work; the plan was fixed after it. A second reading of
the plan added S1 to S3. R9 to R13 come from reading the first cut (netlists,
the operating points of failing mismatch samples, the trim transient and
crossed corners), and R14 and R15 from reading the signed-off channel (a clean
CI run, the gain bench under mismatch). The table keeps each finding with the
test or run that covers it. The review of the I/Q pair's plan (P1 to P6) has a
table of its own below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trimming with the inputs shorted puts M1's Vgs mismatch across a few ohms
       and drives the search to a rail; with the inputs open the 2 kOhm term is
       missing from the code.
     - high
     - Trim, the offset and chain benches and the datasheet procedure use the
       mixer connected and quiet (2 kOhm across the inputs, 0.5 pF per pin).
     - offset and chain benches; the offset bench also holds the 25 C code and
       prints the offset with 1.6 and 2.4 kOhm sources.
   * - R2
     - pfet_01v8 needs up to 1.16 V of gate drive at ss, -40 C, so a PMOS gain
       device in pga1 or a slow follower in pga2 leaves no drain voltage.
     - high
     - pga1's signal path is all NMOS; pga2's M1 and M2 are minimum length in
       their own wells; cmfb and quantizer inputs are NMOS.
     - ``make headroom`` (Vds - Vdsat of every signal device at ss, -40 C, 1.62 V
       at both output peaks; recorded in runs/headroom.txt, least 65 mV on
       pga2's S2 sources, 101 mV on pga1's S2 cascodes since R14's fix);
       thd and gain rows at ss_cold.
   * - R3
     - The common-mode half of pga1's loop has the most loop gain and the stability
       budget counted one pole.
     - high
     - Compensation set on the common-mode half, crossover below 200 MHz.
     - pga1_loop and pga2_loop report both halves at every setting; bandwidth row.
   * - R4
     - With 40 fixed samples a per-sample failure rate of 2 sigma fails the row a
       quarter of the time, and drift was under-budgeted.
     - high
     - Residual budgeted at 2.33 sigma per sample.
     - ``make offset200`` (200 samples at ss_cold and ss_hot, recorded).
   * - R5
     - The DAC's step and range were twice their real value.
     - medium
     - 50 nA units; the differential current is half the difference of the pin
       currents everywhere.
     - The chain bench trims 1.5 uA (30 codes) and prints the code; the offset
       bench prints whether a sample ends at code 0 or 255.
   * - R6
     - A switch in series with R_E alone does not cancel in 1 + 2 R_F / R_E.
     - medium
     - R_F has an always-on switch and every R_E branch a switch of twice its
       resistance.
     - gain_step at every corner, with each step printed.
   * - R7
     - The loops close inside cells, so no bench could open them.
     - medium
     - R_F returns on pins fbp and fbn, and an open form of the chain for the
       loop benches.
     - The three loop benches; the probe arithmetic is tested against a known
       two-pole loop.
   * - R8
     - The DAC's common-mode current had no return and would flow in R_F.
     - low
     - A replica of the DAC's total current returns through pga1's input sinks.
     - The gain bench prints the DC current in R_F at mid-code as a share of M2's
       bias (under 1 %).
   * - S1
     - Nothing forces 30 dB during the search. Trimmed at g = 0, one code is
       0.1 mV, the quantizer's residual is worth 32 codes and the error appears
       as about 100 mV once g = 5.
     - high
     - The control logic holds pga1 at x4 and pga2 at x8 from the first cycle of
       a search until trim_done, then restores the decode of g.
     - The logic bench (benches/logic_tb.sv, around the chain model) trims from
       every gain code, g = 0 first, and checks the selects in every cycle; the
       planted fault control_search_gain_dropped must fail it.
   * - S2
     - No bench runs the quantizer with mismatch, so a failed auto-zero passes every
       row; the budget also lacked the quantizer's residual and a full code of
       search error.
     - high
     - A fixed-seed mismatch run of the clocked quantizer at ss_cold and ss_hot
       holds its input-referred offset to 1.6 mV. Budget: 3.2 mV search error,
       1.6 mV quantizer, 1.6 mV of DAC step error, 11.65 mV of drift at 2.33
       sigma, 18.05 mV in all.
     - quantizer bench, row quantizer_offset of the project's configuration.
   * - S3
     - The gain and bandwidth benches were defined on the schematic first stage,
       not the extracted one.
     - medium
     - pga1 is drawn, and signoff/varbic.toml gives its layout, so every bench of
       the chain simulates the pga1 netlist extracted from the current layout;
       a missing GDS fails the run.
     - The layout key of pga1 in signoff/varbic.toml; the rows gain_step and
       bandwidth; signoff/pga1.toml (DRC, LVS and its own row on pga1 alone).
   * - R9
     - Under mismatch at ss the outputs of two samples sat near 1.36 V with pga2's
       M3 in triode, because pga2's PMOS sources came out high against the NMOS
       sinks beyond the range of the steered sinks. The search ran on a clamped
       chain, and the offset bench counted those samples as passes.
     - high
     - pga2's source references average four units; the output sinks are 190 uA
       fixed and 120 uA steered, centred on the balance of the common-mode loop
       (cascoded diode at the steered units' Vds, accurate VDD/2 reference). A
       sample counts only when its code step (0.5 to 2 times 3.16 mV) and its
       output common mode (within 100 mV of VDD/2) hold at 25 C and at the
       corner.
     - offset bench (linear per sample; within needs it), project row
       offset_linear on every sample, chain bench and row chain_linear,
       ``make offset200`` at ss_cold and ss_hot.
   * - R10
     - The trimmed offset met 38 of 40 at ss_hot exactly, and the 200-sample
       record at ss_hot was empty.
     - medium
     - R9's fix, and an offset bench that finds every operating point and
       counts a sample with a failed one as a miss. In ``make offset200`` on
       the current circuits 199 of 200 samples at ss_cold and 200 of 200 at
       ss_hot are linear and within 20 mV: worst -13.6 mV and -17.2 mV, sigma
       5.1 and 5.9 mV. The one miss (ss_cold sample 68) has a right code and
       3.4 mV of offset, but its output common mode sits 104 mV above VDD/2,
       at the end of the loop's range (doc/design_notes.rst).
     - trimmed_offset and offset_linear; runs/offset200_ss_cold.txt and
       runs/offset200_ss_hot.txt, failures included; runs/crossed_offset.txt
       (40 samples at fs_cold and at ss_hot with res low, every one linear
       and within).
   * - R11
     - During the DAC's start-up kick the floating mid nodes of the stacked units
       went to -3.2 V for about 0.1 us.
     - medium
     - A PMOS capacitor to vdd on each stack node takes the channel charge that
       the falling gate line releases.
     - The chain bench prints the DAC's lowest and highest inner node voltage at
       every corner, and the project row dac_excursion holds both within 300 mV
       of the rails; benches/dac_startup.sp shows the block alone.
   * - R12
     - The input pins rise well above their 0.35 V level during start-up, before
       the loops settle; the mixer sees this.
     - low
     - Stated in the datasheet with its figure; not reduced (see the datasheet).
     - chain bench prints input_peak_v and output_peak_v at every corner.
   * - R13
     - The output common mode sat 28 mV (tt) and 40 mV (ss) above VDD/2.
     - low
     - With R9: the divider's enable switches no longer pull the reference, the
       loop's diode sees the steered sinks' Vds, and the pair's tail has room
       at ss_cold.
     - chain bench prints ocm_error_mv; project row output_cm (within 50 mV).
   * - R14
     - The gain steps under mismatch were stated nowhere. A 40-sample gain run
       gave a worst step error of 0.252 dB at ff_hot, where step 1 (pga1 x1 to
       x2) sat 0.15 dB low on average.
     - low
     - Cause: at ff_hot the first stage's input and S2 sat at 0.31 V, which
       left the S2 sinks' cascode 0.119 V of Vds against 0.119 V of Vdsat.
       Their output resistance fell to about 40 kOhm, and R_F over it added
       0.03 to every current gain of pga1, so the x1 setting gained most.
       The replica resistor that sets the input level went from 49 to 56 um
       (X1 and S2 14 % higher at every corner). Step 1 at ff_hot is now
       -0.06 dB nominal, and the least headroom margin at ss_cold moved from
       pga1's S2 cascodes (52 mV) to pga2's sources (65 mV). The spread is
       stated in the datasheet.
     - ``make gain40`` (40 samples at tt, ss_hot and ff_hot; runs/gain40.txt
       and per-sample CSVs): worst step error 0.136, 0.126 and 0.154 dB, each
       channel's gain 0.09 to 0.11 dB sigma; gain_step at every corner.
   * - R15
     - CI took 33 minutes on 8 cores before the pair's runs, most of it the
       offset bench at about 80 s a sample.
     - medium
     - The offset bench is now a command bench that solves the chain's
       operating point from scratch once at each temperature and starts the
       search and the held checks from those solutions (nodesets), three times
       faster a sample with the same figures. The pair's mismatch benches run
       fewer samples in CI than in their records (``make pair40``),
       signoff starts the pair's longest runs first, and each configuration
       runs on its own share of the cores (38 minutes with all three at
       -j 8, 32 at 4 and 4).
     - ``.ci/run`` on a fresh clone with the pair, 8 cores: 32 minutes
       (1932 s) for commit b42e35e and 26 minutes (1587 s) for a2417ba,
       stated in the README.
   * - R16
     - With no external load the output common-mode loop had -3.1 degrees at
       ss_cold; its dominant pole was the user's load.
     - high
     - 7.3 pF on the centre tap in cmfb.
     - cm_phase_margin and pair_cm_phase_margin at no load and 1 pF.

Crossed corners
---------------

Besides the five locked corners, ``make crossed`` ran every block's bench once
at 1.62 V at the crossings the specification's ranges allow: sf and fs at
-40 C and 125 C, ff at 125 C, and ss with res low at both temperatures
(benches/crossed_corners.toml, on a copy of the project so the locked corners
stay as they are), and ``make crossed-offset`` ran the offset bench with 40
samples at fs_cold and at ss_hot with res low. Nothing failed
(runs/crossed_corners.txt on the circuits of commit 6e58d46,
runs/crossed_offset.txt on those of commit 96fee16). The closest figures:
gain step 0.124 dB (limit 0.3), pga1's loop 52.5 degrees and pga2's 56.8
(limit 45), all at ss_hot with res low; bandwidth 28.6 MHz (limit 25) at ff,
125 C, 1.62 V; the common-mode loop 70.7 degrees (limit 55) at ss_cold with
res low, each loop's margin the worst of no load and 1 pF; every offset sample
linear and within 20 mV (worst -11.3 mV). The typical-only bandwidth row
(40 MHz) reads as missed there only because the run puts every row at the
crossed corners; it is stated at tt alone.

I/Q pair
--------

The plan of the I/Q pair and of drawing the channel was reviewed the same way,
against the specification and the plan alone. Each finding and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A gain code and a phase code found at 30 dB do not hold at the other
       settings: each setting uses other R_E units, and at g = 0 the ratio part
       of a 30 dB code comes back with its sign reversed (0.11 to 0.22 dB
       sigma, a third to two thirds of the samples over 0.1 dB).
     - high
     - control_iq holds a gain code and a phase code for each of the six
       settings and applies the entry of the setting in use, the 30 dB entry
       during a search.
     - The iq bench finds and judges the codes of every setting (rows iq_gain,
       iq_phase); the pair's whole-circuit bench checks the entry applied during
       and after a search (pair_trim_table).
   * - P2
     - The offset code depends on the gain code, because M1's Vgs mismatch
       drives current into 2k + 2 R_T.
     - medium
     - The table is loaded before the offset search, in the procedure and in
       every bench of the pair; R_T spans about 150 to 25 Ohm.
     - pair_offset searches and holds the code with the gain code at 0 and at
       63 (row pair_offset, every sample linear at both).
   * - P3
     - The pair's whole-circuit bench was planned at three of the five corners.
     - medium
     - pair_chain at all five corners.
     - Rows pair_trim_cycles, pair_offset_i and pair_offset_q at every corner.
   * - P4
     - The phase trim's range and capacitance were twice what the plan stated.
     - low
     - Five bits of about 10 fF on each output (31 units, 0.30 pF at tt).
     - ptrim bench (span and steps at every corner); pair_bandwidth at ss with
       the trims at both ends.
   * - P5
     - The gain trim's noise cost was understated (2.3 dB at 300 Ohm).
     - low
     - R_T at most 150 Ohm at any code and corner.
     - Row gtrim_resistance; the pair's input-referred noise at gain codes 0
       and 63 (pair_noise, reported).
   * - P6
     - gtrim's X1 pins had the names of pga1's outputs, so a trim wired by name
       would bypass pga1 and the DAC.
     - low
     - gtrim's X1 side is x1p and x1n.
     - pair_gain: each channel's gain at every setting (a bypassed first stage
       gives the wrong gain at every setting).
