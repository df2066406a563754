Design notes
============

Each failure met while building VARBIC, with its cause and the fix. The
figures come from block runs at the corner named.

Circuits
--------

Mirror ratios off by 5 % with multi-finger devices
   A 28-finger sink (w=123.2, nf=28) gave 5.5 % more than 28 times a one-finger
   unit at tt. ngspice picks the kit's model bin from the total width, so a
   wide device and its unit sit in different bins. Every ratioed device is now
   the unit repeated with ``m=N mult=N``. ``m`` copies the device exactly and
   ``mult`` scales its one mismatch draw as N independent units would; ``m``
   alone would give the whole group the sigma of one unit.

Start-up deadlock in pga1's bias
   At ss_hot and ff_hot the operating point came out with a gate at 34 V. The
   NMOS cascode gate came from a PMOS line whose reference was itself cascoded
   by that gate, so the zero-current state was a solution. The pin now lands on
   a plain diode, and the lines that need accuracy (sink gates) are built from
   it through a wide-swing reference.

Two nodes with one name
   pga1's sink reference and an R_E branch both used the node ``rbn``, which
   tied the reference to the feedback network and starved the sinks. Renamed.

Loads and sinks disagreed by 8 % in pga1
   The sinks ran at 0.2 V Vds and the loads at 1 V Vsd while their references
   sat at Vgs. Because KCL at X1 sends any difference through R_F, the loop
   saturated. The sink line is now a copy of the load unit into a wide-swing
   reference with the sinks' Vds, and the loads are cascoded at 0.4 V.

pga2's x1 to x2 step was 5.2 dB
   R_F / r_o of the uncascoded PMOS source at S2 added 0.2 to every current gain
   (10 kOhm at 0.25 V Vsd and L = 0.5). The S2 and X2 sources are now cascoded,
   with a wide-swing reference that gives the bottom unit the same 0.15 V.

pga2's outputs collapsed to 0.1 V
   The X2 sources delivered 12 % less than their diode reference because of
   channel-length modulation at 0.25 V Vsd against 1.1 V. The shortfall came
   through R_F from S2 and left M2 below the fixed output sinks. Fixed by the
   same wide-swing reference; the output sinks were split 200 uA fixed and
   100 uA steered so the common-mode loop has range for what is left.

D3 of pga2 at 0.11 V at ss_cold
   The 0.4 V drop for the X2 sources grows with res_high_po at the res-high
   corner, which comes with the slow PMOS. The drop is now 0.35 V nominal, M2
   doubled to 300 um and M3 to 20 um, so D3 keeps 0.19 V at ss_cold.

Replicas in another model bin
   At ss_hot, THD was -30 dBc and pga2's X2 sat 0.18 V below its replica,
   squeezing M2 into triode at the output peaks. The M1 replica (w=4) and M1
   (w=60, nf=10) fell in different bins, 0.18 V apart in Vsg. Both M1 devices
   are now made of the replica's unit with ``m``; THD at ss_hot went to
   -66.7 dBc and the gain-step error at ss_cold from 0.19 to 0.01 dB.

Trimmed offset drifted past 20 mV in 7 of 40 samples at ss_hot
   The residual after the 25 C trim grew with the distance of the code from 128,
   about 15 % of the correction: most of the 87 mV pre-trim spread came from the
   input sinks and loads, whose mismatch current follows gm/I over temperature
   while the DAC follows iref. The sink unit of pga1 went from 4.4/1 to 8.8/2.

Trimmed offset, second sizing
   With the sink unit at 8.8/2, ss_cold passed in 40 of 40 samples but ss_hot
   in 36. The sink unit went to 17.6/4 and the load unit of pga1 from 8/2 to
   16/4, a quarter of the sigma of the mismatch current each; ss_hot then had
   38 of 40 within 20 mV (pre-trim sigma 65.7 mV). The residual no longer
   follows the code: the worst sample (s8) moves by 74 mV between 25 and 125 C
   before trim, which is still to be traced.

pga1's common-mode loop at 43.8 degrees at ff_hot
   The wider NMOS cascodes on X1 (for headroom at the hot corners) added
   capacitance there and moved the X pole down. The Miller capacitor went from
   0.29 to 0.39 pF: 49.1 degrees at ff_hot, and 36.5 MHz of bandwidth at ss_hot.

pga1's common-mode loop at 38.8 degrees at ff_hot
   The larger sink and load units added capacitance at the cascode sources and
   took another 10 degrees at ff_hot (44.6 at ff_cold). A larger Miller
   capacitor alone gave 46.6 degrees; Rz from 0.74 to 2.1 kOhm, above 1/gm3,
   turned the compensation zero into a left-half-plane one: 51.5 degrees at
   ff_hot, 67 at tt, with 45 MHz of bandwidth at tt and 33 MHz at ss_hot.

Outliers of the 200-sample offset run at ss_hot
   Six of 200 samples ended over 20 mV, the worst at -117 mV. In sample 56 the
   outputs sat at 1.36 V at 25 C: pga2's PMOS sources came out 7 % high against
   the NMOS sinks, beyond what the 100 uA steered part of the output sinks can
   absorb, so the common-mode loop let go. Each source line was referred to one
   unit (3.4 % sigma). The references of pga2 now run at 40 uA on four units,
   and its NMOS unit grew from 4.4/1 to 17.6/4. The output sinks were first
   split 150 uA fixed and 150 uA steered, which cost the common-mode loop its
   margin (next note).

Common-mode loop at 49.9 degrees at tt
   With 150 uA steered the output common-mode loop crossed near 230 MHz,
   where the cmfb's diode node and its mirror node each took 10 to 20
   degrees. Adding 30 fF at the mirror node moved the margin by 13 degrees,
   so that node came first. The loads of the cmfb pair are now 1.2/0.3
   (a third of the gate area), the mirror feeds four diode units at 40 uA, a
   100 fF MIM capacitor on the pair's common source doubles the pair's gain
   above the crossover (a phase lead), and the steered part is 120 uA beside
   190 uA fixed. The margin is 67.7 to 77.4 degrees over the five corners
   (signoff sim cmfb_loop, schematic).

Output common mode 19 to 38 mV above VDD/2
   Three errors added up. The VDD/2 divider's enable switches (0.84 and
   0.42 um wide) pulled the reference 18 to 24 mV low. The cmfb's diode sat
   at 0.79 V Vds against 0.22 V on the steered units, so the ratio was 12.8
   instead of 15 and the loop had to unbalance its pair to make up for it. The
   pair's tail sank to 0.09 V Vds at ss_cold and gave 17 uA instead of 20 uA.
   The divider now has 100 kOhm units and wide switches (reference within
   0.5 mV), the diode moved into pga2 under a cascode at the output
   cascodes' density (ratio exactly as drawn), and the tail units are 17.6/4.
   The fixed sinks were sized so that the loop balances near VDD/2: 3.7 mV at
   tt, 19.7 mV at ss_cold, 12.5 mV at ss_hot and under 3 mV at ff
   (operating points of the chain at code 128).

Block runs outside the sign-off environment
   The sign-off runs read a .spiceinit with ``ngbehavior=hsa``, under which
   the kit's mismatch draws come out differently, and sample 56 above gave
   +33.5 mV there against -161 mV in a plain ngspice run. Mismatch figures of
   the chain come from sign-off runs; a block figure from a plain run says so.

Slow bias lines after en
   With the larger sinks, pga1's sink gate line took 1.3 us to rise, fed at
   10 uA through two levels of reference. The gate-line references of pga1 now
   run at 40 uA, and the lines settle 0.6 us after en at tt.

DAC took 30 us to settle after en
   160 pF of unit gates hung on a gate line driven by a 5 uA diode. The unit is
   now a quarter of the area (DNL sigma 0.19 LSB at ss_cold over 120 seeds, a
   block run in plain ngspice), the
   return replica runs at four times the unit density, the diode takes 20 uA,
   and a self-stopping kick pulls the line down while it is far above its level.
   It settles to 1 % in 2.0 us at ss_hot. During the kick the model took the
   floating mid nodes of the stacked units below ground (next note).

DAC stack nodes at -3.2 V after en
   The kit's PMOS model is quasi-static and takes 40 to 60 % of each 0.42/12
   channel's charge (about 41 fF of oxide) from its drain or source. As the
   gate line falls through threshold that charge leaves the floating stack
   nodes (mid, source, refm, refs, rets), which hold about 0.3 fF of junction
   once the upper device saturates. Without the kick they still reached
   -0.75 V, and the kit's non-quasi-static model gave -0.83 V in a diagnosis
   run, so the circuit needed a fix either way. Each stack node now has a PMOS
   capacitor to vdd (0.42/1 per unit, 0.42/2 on the return replica) that
   inverts as the node falls. The lowest DAC node at start-up went from -3.2 V
   to -0.09 V over the five corners (benches/dac_startup.sp, a block run), and
   unit current, return current and settling did not move.

Mismatch draws move when a device is added
   The kit's devices draw their mismatch in netlist order, so the DAC's new
   capacitors gave pga1, pga2, cmfb and the quantizer new draws for the same
   sample number. With the capacitors present but tied off, every sample
   matched the fixed DAC, so they change nothing at DC. Mismatch runs are
   compared as statistics after a netlist change, never sample by sample.

First stage's x1 setting 0.15 dB high at ff_hot
   At ff, 125 C the first stage's input and S2 sat at 0.31 V, which left the
   S2 sinks' cascode at 0.119 V of Vds against 0.119 V of Vdsat and 0.40 mS of
   output conductance. The sink's output resistance, about 40 kOhm, takes
   R_F's voltage at S2 as current, which adds about 0.03 to every current
   gain of the stage; x1 gains most, so step 1 was 5.87 dB. The replica
   resistor that sets the input level went from 49 to 56 um, which raises X1
   and S2 by 14 % at every corner (0.38 V at tt, 0.45 V at ss_hot): step 1 at
   ff_hot is 5.96 dB. The headroom bench's least margin at ss_hot rose from
   15 mV (pga1's S2 cascode) to 56 mV (pga2's sources), in two runs of
   ``signoff sim signoff/varbic.toml headroom --corner ss_hot --schematic``
   on commit a7ceff0 with the old and the new resistor; at ss_cold it rose
   from 52 to 65 mV (runs/headroom.txt and its version before the change).

Gain trim at its 150 Ohm limit once X1 rose
   With X1 at 0.45 V the gain trim's switches lost gate drive, and R_T at code
   0 reached 149.9 Ohm at ss_hot. The unit resistor went from 6 to 5.8 um
   (146.4 Ohm); the pair's span at ff_cold fell from 0.624 to 0.609 dB either
   side. The trims' bench now holds X1 at both 0.30 and 0.45 V and states the
   worse of the two.

No operating point for the pair at setting 0
   At 25 C with the ss models, the pair at g = 0 found no operating point:
   dynamic and true gmin stepping and source stepping failed in turn, and the
   transient operating point ran for minutes. The phase trim's off capacitors
   leave nodes that only a junction holds at DC. Every deck of the pair puts
   1 TOhm from every node to ground, as the channel's offset bench does: the
   same point then converges by dynamic gmin stepping in about 800 iterations,
   6 to 7 s.

Pair matching drifts away from the 25 C trim
   In 40 samples the trimmed pair met 0.1 dB in 36 and 39 and 0.5 degrees in
   35 and 34 at ss_cold and ss_hot. Judged at 25 C instead, the samples that
   miss are within 0.031 dB and 0.19 degrees, and searching every decision on
   its own AC run gives the same codes, so the trims and the search work. In
   ss_cold sample 1, Q's gain at x2, x4 and x8 of the second stage falls by
   0.08 to 0.16 dB from 25 C to -40 C against I's, with the offsets trimmed or
   not, while the settings with pga2 at x1 do not move. pga2's R_E and R_F
   switches see 0.23 V of overdrive at ss, -40 C; four times wider, the two
   ss_cold samples come within 0.065 dB and 0.3 degrees. At ss_hot a phase
   drift of about 0.5 degrees at 25 MHz is left in sample 13 with either switch
   size, not traced to one device. The switches belong to the signed-off
   channel, which this work keeps as it is, so both matching rows stand in
   signoff/pending with these attempts (runs/iq_attempt_at25c.txt, runs/iq_attempt_literal.txt and runs/iq_attempt_wide.txt).

One sample of 200 at the edge of the common-mode range
   The 200-sample offset run at ss_cold, repeated on the circuits of this
   change (new mismatch draws, since the bias gained devices), found sample 68
   with its output common mode 104 mV above VDD/2 at -40 C and 88 mV at 25 C,
   although its code step (3.3 mV) and trimmed offset (3.4 mV) are right. Its
   cmfb pair's tail sits at 0.14 V against 0.09 V in sample 1, vcmfb at 0.85 V
   against 0.83 V, and pga2's D3 nodes at 0.22 V: the common-mode loop is at
   the end of its range, R9's failing case, here at 5.5 sigma of the
   200-sample spread (mean 22 mV, sigma 15 mV). The bench counts it as
   a miss, as it should; the 40-sample row does not contain it. Widening the
   steered range is a change to the channel, left for the work that draws
   pga2 and cmfb.

Common-mode loop unstable with no external load
   With nothing on the outputs the output common-mode loop had -3.1 degrees at
   ss_cold (g = 0 to 2, crossing near 565 MHz), and Q's loop in the pair -1.0
   degrees with its phase trim at code 0. A 5 uA common-mode step into both
   outputs at ss_cold, g = 0, still rang at 77 mV p-p 250 ns later. The same
   mode took pga2's own common-mode half to -18.6 degrees at g = 5. The loop's
   only high-impedance node is the output, so its dominant pole was the user's
   load against the sinks' output resistance. Without that load the crossover
   moved up among the poles of the cmfb's diode nodes and the sinks' vcmfb
   diode. Every loop bench had 1 pF on each output, the top of the datasheet's
   range, so none saw it. The fix is a 7.3 pF MIM capacitor from the load's
   centre tap to vss in cmfb. Differential signals leave the centre tap still,
   and the sensed common mode now integrates on that capacitor whatever the
   load. At 1.8 pF the margin was 62.4 degrees at ss_cold (the only corner
   run) and at 3.6 pF 61.8 degrees at ff_cold, the worst corner. 7.3 pF (at
   tt) gives 65.8 degrees at ff_cold with 1 pF and 68.6 with no load, and the
   step above settles within 0.001 mV (a scratch deck of the chain, not kept).
   The channel's three loop benches now run with no load and with 1 pF on each
   output, and the pair's common-mode bench also at both ends of the phase
   trim. Loads of 0.25, 0.5 and 0.75 pF fall between the two ends at all five
   corners (signoff sim cmfb_loop, schematic). The capacitor takes a mismatch
   draw of its own, and ngspice draws in instance order (a scratch deck with a
   MIM capacitor between two resistors moved the second one's draw), so every
   device after cmfb draws other numbers: in the release run of commit 4186bba
   the pair's 8 ss_cold samples have a sigma before trim of 0.198 dB and 0.219
   degrees against 0.143 and 0.168 before, other samples of the same spread.
   The pair's matching records predate the capacitor and were not rerun.

Layout
------

Metal spacing at the dummy ends
   The outer rail strap sat 0.015 um from a dummy's gate bar. The strap now
   bridges the whole dummy finger.

Local interconnect overhang on tall diffusion columns
   li was clipped inside the diffusion and lost its 0.08 um overhang of the
   contacts (li.5). Fewer contacts per column leave room for it.

Implant gaps inside the resistor array
   Each res_high_po unit had its own p+ implant, leaving 0.26 um gaps. One
   implant and one resistor marker now cover the whole array.

Two extra NMOS devices in LVS
   Dummies in rows without a tap above had floating gates. The outer rail
   column is tied to each dummy's gate bar.

Unconnected MIM bottom plate
   The bottom plate of the replica's filter capacitor was never connected. A
   met3 tab takes it to the substrate tap strip.

met3 via pads too close
   0.5 um via pads broke the 0.3 um gap at a 0.7 um line pitch. The pads are
   0.4 by 0.6 um, which still meets the minimum area.

Crossing met2 runs in the control logic
   The vcas and idac lines crossed the off-switch drain runs on met2 and
   shorted them. The cascode line now runs on met4 from the left-edge bias
   lines, and idac runs only to the DAC return and its cascodes.

Replica resistor left unconnected after a change of length
   The contact from the replica resistor's far end to its met2 run was placed
   at a fixed x (91.6 um), where the 49 um resistor ended. With the resistor at
   56 um the via landed on the resistor's body, the replica's node vrs was
   open in the extracted netlist, and X1 came out at 0.74 V at tt in the pair
   (0.38 V on the schematic). The via now follows the resistor's head. The
   layout's own LVS (signoff/pga1.toml) would have failed on the open node.

Benches
-------

Bridge thresholds counted clk twice
   With separate low and high thresholds the ADC bridge gave x while clk
   ramped, and Verilog takes 0 to x and x to 1 as two edges. Every bridge into
   d_cosim uses one threshold at VDD/2.

Variables lost in included control blocks
   In a file that is included, ngspice reads a blank followed by a dollar as a
   comment, so ``let t = $code + 1`` lost its right-hand side. The included
   bench libraries write every variable as ``{$name}``.

A probe vector named c
   ``let c = v(inp)`` in the Tian sweep produced a one-point vector, as ``c``
   is one of ngspice's constants. The vectors were renamed.

Figure names with a minus sign
   Loop files named after the injection sign (``h-1``) gave figure names that
   the sign-off reader does not take. They are now ``cm`` and ``dm``, and the
   figure script refuses any name that is not a word.

Every operating point needs gmin stepping
   From the zero initial guess no operating point of the chain converges by
   plain Newton: about 2000 to 3000 iterations, 3 s at tt. A DC sweep of the
   code was tried so that each code would converge from its neighbour, but each
   code step still took about 190 iterations and a full sweep cost four times
   the eight separate operating points. The search stays at eight operating
   points; a mismatch sample takes about 70 s at ss_cold.

Offset bench slowed by its linearity points
   The code step at 25 C and at the corner added six operating points to each
   sample, and even a point 0.5 % away from a converged one ended in gmin
   stepping (about 1400 iterations at ss_hot). The search now keeps its last
   trial, which is either the code or its neighbour, so one more point at 25 C
   gives the step; the corner takes four points. ``option klu itl1=10`` cuts
   the wasted first Newton try and the time of each step. ``gminfactor=3``
   looked faster at ss_hot but made gmin stepping fail at ss_cold with the
   extracted first stage, and ngspice fell back to a transient operating
   point ten times slower and 0.1 mV off, so it was dropped.

A false operating point at the default reltol
   In one sample of the 200-sample run at ss_cold the 2 kOhm point of the
   source sweep gave 73.7 mV, between -4.0 mV at 1.6 kOhm and 3.0 mV at
   2.4 kOhm, and the code step read -70 mV. Dynamic gmin stepping had failed
   and true gmin stepping had stopped with 2.5 uA more in pga1's R_F than at
   the other points while the input node did not move: ngspice checks that
   voltages and device currents stop changing, to reltol of each, not that
   the currents at a node add up. At 1e-3 of a 300 uA branch that is 0.3 uA,
   which the chain's 63 kOhm of transimpedance turns into 20 mV. At reltol
   1e-5 the same sample gave 0.22 mV and a 3.40 mV step, but another sample
   found no operating point at all at one step of its search (every fallback
   failed), which voids the run. The offset bench runs at reltol 1e-4, which
   gave both samples right (0.22 mV and -13.4 mV with 3.40 mV steps) and
   bounds the error near 2 mV. The linearity check had counted the false point
   as a miss, not a pass.

Trial codes with no operating point
   At reltol 1e-4 the first 200-sample runs at ss_cold and ss_hot (stopped
   after 110 and 146 samples) had two samples, 56 and 92, in which one or two
   trials of the search at 25 C found no operating point at all: gmin stepping,
   source stepping and the transient operating point failed in turn, with a
   singular matrix at a PMOS body node of pga2. The comparison on the missing
   Vod read as false and dropped the trial bit. In sample 56 that was the right
   decision by chance and the bench counted the sample as within; in sample 92
   it dropped 64, the search ended at code 63 with -208 mV, and the bench
   printed no linear figure at all. The transient fallback, which some
   operating point needed in 29 and 17 samples, was also the slowest part of
   those samples. The singular matrix at a body node, and the cure below, point
   to nodes that no device holds at DC. The offset bench now puts 1 TOhm from
   every node to ground (``rshunt``, 2 pA at most against a 50 nA DAC unit),
   under which the failing trial of sample 56 converged by dynamic gmin
   stepping in 8 s and no figure of sample 1 moved by more than 3 uV. In the
   200-sample runs that followed (runs/), no analysis fell back to the
   transient operating point or failed: sample 92 ended at code 122 with 1.6 mV
   at ss_cold, and sample 82, the false point of the default reltol, gave 0.22
   mV again. Every analysis of the search and the held code that finds no
   operating point is counted in failed_ops, and a sample with any is not
   linear, so a miss (tests/cases/held_failed_op.sp). CI, in which the offset
   bench runs 80 samples, went from 42 minutes in the last landed run to 17.

A comparison read as a redirection
   In ``let x = (a > b)*a`` ngspice took ``> b)*a`` as an output file and
   wrote files into the run folder. The bench libraries compare with ``gt``
   and ``le`` inside ``let``.

Vectors gone after the next analysis
   Every analysis makes a new plot, and the vectors computed in the previous
   one are no longer found. The held-code block and the first stage's own
   bench carry their results between analyses as variables.

Ringing in the DAC bench's output current
   With trapezoidal integration the DAC's output current rang on alternate
   time points and moved the 1 % crossing by up to 0.2 us. The DAC's block
   bench runs Gear.

Device probes in the extracted first stage
   The gain bench read the R_F current and M2's bias from pga1's device
   names, which the extracted netlist renumbers. It now instantiates the open
   form of the chain with an ammeter in each R_F return and states the current
   as a share of M2's nominal 150 uA. The headroom record reads Vds and Vdsat
   by device name, so ``make headroom`` runs with ``--schematic``.

Solved operating points for the offset bench
   Every operating point of the chain ends in gmin stepping from scratch (about
   5 s). A run that starts from nodesets of a solved point of the same sample
   converges in about 15 Newton iterations, 0.75 s, even across codes
   hundreds of mV apart, as long as the DAC's bit drivers are left free. The
   nodesets must come from the same temperature: from 125 C a point at 25 C
   took 28 s. The offset bench therefore solves its points at the corner and at
   25 C from scratch in a first run, writes them as nodesets, and runs the
   search at 25 C and the held checks at the corner in two more runs of the
   same sample. Each later run first repeats the first run's point and stops if
   Vod differs by more than 0.5 mV, which would mean another mismatch draw.
   Three samples at ss_hot gave the same codes and offsets to 1 uV as the
   single-run deck, in a third of the time. The held-code library is split in
   its 25 C part (held_25c.inc) and its corner part (held.inc) for this.

Solved operating points do not help the pair
   ngspice applies every nodeset at each Newton iteration by clearing its row
   against every node of the circuit, so the cost grows with both. For the pair
   (about 500 nodesets) an iteration took 200 ms against 7 ms from scratch,
   and an operating point 5 to 8 s, no better than gmin stepping. With only a
   fifth of the nodes set, Newton fell back to gmin stepping. A DC sweep of the
   codes, where each point starts from the last, needed gmin stepping at most
   points because the trims' gates flip. The pair's benches solve every point
   from scratch, and the pair's offset bench runs one channel of the pair at a
   time, where nodesets do help.

The pair's trims searched one decision at a time
   The six gain decisions and five phase decisions at six settings are 66 AC
   runs at 25 C, each with an operating point of the pair from scratch (6 to
   12 s): 8 to 15 minutes a sample. Because the trims carry no DC current, a
   code changes only the switches' gates, and the pair's ratio at any code
   follows from one run before trim and the trims' own sizes. The iq bench runs
   the pair once per setting at mid-scale and three times more at 30 dB for the
   two trims' sizes in that sample, takes the same six and five decisions on
   those figures, and judges the codes it found with the pair at the corner's
   temperature: 15 operating points a sample. On the codes it picks, a trimmed
   sample at 25 C came out within 0.002 dB and 0.06 degrees at 10 MHz
   (ss_cold sample 1).

The whole pair timed out in CI, then the chain bench
   The first CI run with the pair failed (exit 2 after 2080 s); the part of
   its output that was kept shows only the channel's configuration passing.
   Run alone on a clean clone, signoff/pair.toml ended SIGNOFF OPEN with its
   two pending rows, and its whole-pair runs in d_cosim took 5 to 5.5 minutes
   each. In CI the three configurations ran side by side, each with signoff's
   default of as many runs as cores, so 24 runs shared 8 cores: in the next
   full run the whole-pair runs took 13 to 15.4 minutes against their 15, and
   with them started first and given 30 minutes, the run after that lost the
   channel's chain bench at ff_cold to its 10-minute time-out (the other
   corners took 9.2 to 9.5 minutes; 2.8 to 3.2 on cores of their own). The
   cause is the sharing, not the benches. Each configuration now runs on its
   own share of the cores (``make signoff``: -j 5 for the pair, 4 for the
   channel, 1 for pga1), which made the whole 6 minutes shorter as well, and
   the pair's time-outs are back at 15 and 10 minutes. The pair's
   configuration still lists its longest benches first. One operating point
   of the pair takes 1,000 to 1,200 Newton iterations (10 to 12 s); on one of
   them, other dynamic gmin factors and skipping the first Newton pass were at
   most 15 % faster with the same answer, source stepping failed, and the
   transient operating point gave a different answer.

Records beside a release run ran out of memory
   One run of the whole pair holds about 2 GB. A 200-sample run of the iq bench
   at -j 7 beside the three release runs (-j 5, 4 and 1) filled the machine's
   24 GB: ngspice runs were killed for memory in both, and under that load the
   pair's whole-pair bench ran past its 15 minutes at every corner, so the
   pair's release run ended SIGNOFF FAIL. Its second run, alone at -j 8, ended
   SIGNOFF OPEN with only the two out-of-reach rows (both in
   runs/release_pair.txt). The records of the pair now run alone, and the
   Makefile says why. The matching record of this release ran 60 samples a
   corner (``make iq200 IQ_SAMPLES=60``) for the time left after the reruns.

Model and logic
---------------

A swapped DAC bit is invisible to the model's code
   With the gate lines of bits 5 and 6 swapped, the model bench still gave a
   code error of 0 LSB at tt (codes 97 and 223 in both). The model takes its bit
   currents from the DAC's own block run, so it searches the same wrong DAC as
   the transistors do. The DAC's block run now also stands alone as a short
   bench (``benches/model.py --dac``, 15 s a corner) that states the worst
   major-carry step against the DAC's own LSB. Its project row dac_dnl (at most
   0.5 LSB) reads 64 LSB with that slip, which is the planted fault
   dac_bits_swapped.

Parameter reader dropped every name in Icarus
   A ``case`` on a string inside the model's automatic parameter task compiled
   but compared nothing at run time (an operand width error for each line), so
   every parameter read as missing. The reader now compares the names in an
   ``if`` chain.

One clock cycle too many in the model's trim count
   The model's trim testbench read trim_done in the same time step as the clock
   edge that set it, so it counted 38 cycles against the chain's 37. It now reads
   1 ns after the edge.

Model records read the previous trim's code
   In the first 1,000-draw run the code of each draw had no relation to its
   offset. trim_done stays high from one trim until the next search starts, two
   synchroniser cycles after trim rises, and the loop took the old code at once.
   Both record testbenches now wait four clock cycles after trim and stop unless
   trim_done has fallen.

Logic bench with a relative run folder
   ``make test-logic`` gave the runner build/tests/logic, and vvp, started in
   that folder, could not find the image named relative to the project. The
   runner makes the folder absolute, and its stand-in tools now check the path.

The trim transient's code vector
   The chain bench's trim library overwrote the saved node ``code`` with the
   scalar code found, so a waveform file written after it held one value. The
   first fix read the neighbouring code on code_in and took one less, which
   could not tell the top codes apart. The library now keeps its result in
   ``found``, and the trim curve reads ``code`` itself; the chain bench's
   figures at tt are unchanged (code 97, 37 cycles, 1.08 mV).

d_cosim ports wider than 32 bits
   ngspice 45's link to Icarus keeps one 32-bit word for each port of the
   cosimulated module. With a 33-bit input and a 51-bit output vector the run
   hung; with only the input split, it hung too; with only the outputs split,
   the clock (the top input bit) was lost and no search ran. The wrapper of
   control_iq splits its input into 18 and 15 bits and its output into 24 and
   27. d_cosim joins the ports in their order, so the instance still has one
   input and one output vector.

The pair model's gain trim moved the phase twice as much as the transistors
   The first pair model divided the Norton current between the source, the
   pin's capacitance and R_T plus pga1's input resistance (1.1 Ohm at 30 dB),
   with the pin taken as the mixer's 0.5 pF plus the gain trim's own pin side at
   code 32 (0.72 pF). At tt, with Q's tone 0.3 dB up and 100 fF more on its
   outputs, its phase of Q against I at 10 MHz went from -0.384 to -0.733
   degrees between gain codes 32 and 0, where the transistors went from -0.387
   to -0.550, and its phase code was 8 against the transistors' 9. Two things
   were missing. pga1's input impedance rises with frequency as its loop gain
   falls (an inductance of 440 nH at 30 dB, 28 Ohm at 10 MHz), which takes back
   part of the lag, and the trim's pin-side capacitance is mostly the channels
   of its switches that are on (0.55 pF at code 0 to 1.21 pF at code 63,
   exactly linear in the branches on). The model now takes the inductance from
   the first stage's run at 10 MHz and the pin's capacitance as a slope in the
   trim's conductance from the gain trim's run. At the same points it is within
   0.006 degrees of the transistors, and its codes equal theirs at all five
   corners.

The pair model spent its time in exponentials
   A draw of the model's records took about 0.2 s for each setting, most of it
   in the two exponentials that every 1 ns step recomputed for the stages' poles.
   The model now recomputes the trims' shares and the poles' step factors only
   when a code, a setting or the load changes, which gave the same codes and
   residues three times faster; the single channel's trim codes are unchanged.

The pair model bench failed in CI after a clean-up
   The bench was changed to compare its codes with the model bench's own
   function, and the list that collected the model's codes took the name of the
   function that runs the model's search. Python then took that name as a local
   for the whole of main, and every corner of pair_model failed with
   UnboundLocalError in the CI run of commit 9af7fe2; the unit tests had covered
   the bench's pieces but not its main. The list has its own name, and a test
   now runs the bench's main steps with the simulations replaced by known
   figures.


The quantizers' idle state was left to the solver
   With az and strobe held low, the quantizer's arming latch (set by the first
   az pulse after enable, then held) and its SR latch (the last decision) are
   bistable. Every AC and transient bench with static inputs solved its
   operating point from scratch, so each latch landed on either side, or on the
   metastable point between, wherever the solver's path led. Armed, the input
   switches join the coupling capacitors to the channel's outputs; unarmed, the
   plates sit at ocm. The same before-trim deck of the matching bench (ss_cold
   sample 1, at 25 C) run with two iteration limits gave two different points
   at 30 dB: I's arming latch unarmed in one and at its metastable point (0.79 V,
   input switches on) in the other, Q's at its metastable point (0.74 V) in both
   and Q's SR latch on opposite sides, and the phase of Q against I at 10 MHz
   moved by 0.067 degrees, about one phase code. The
   benches now hold both latches of each quantizer as they are in use after a
   trim, armed and holding 0, by sources on the two nodes (benches/lib/idle_*.inc);
   each source carries only leakage (about 10 pA), and with them the operating
   point no longer depends on the solver's path (under 25 nV between limits).
   A unit test walks each held node's path through the bench's instances, so a
   hold on a node the circuit lacks, which ngspice would take as a new node,
   fails. In the first runs with the holds, the gain, bandwidth, THD and loop
   figures at one corner each were unchanged to the printed digits; the matching
   bench's phase codes moved by one in some settings. The DC benches (offset,
   pair offset) are left as they were: the quantizer's inputs are capacitively
   coupled, so its state does not reach their figures.

Operating points spent their iterations in failed gmin steps
   Each operating point of the pair or the channel from scratch fails direct
   Newton and ends in dynamic gmin stepping: about 1,100 iterations of 10 ms for
   the pair, 800 for the channel. In one point of the pair eight of its 43 gmin
   steps failed, each only after the full 50 iterations of itl2, before a
   smaller step was tried. On the matching bench's before-trim deck (nine points
   of the pair, quantizers held, four runs side by side) itl2 at 15 or 20 took
   82 s against 142 s, with every printed figure the
   same; on the channel's first-stage loop bench (16 points) itl2=15 needed 9,168
   iterations against 12,780, where 10, 20 and 30 needed 10,004, 11,548 and
   11,736. The AC and transient benches of the pair and of the channel, and the
   matching bench, set itl2=15. The benches with DC sweeps, which itl2 also
   bounds, are left as they were.

The trim transients stepped at 1 ns where nothing moved
   The whole channel and the whole pair in d_cosim ran `tran 1n ... uic`, and
   ngspice caps its step at the print step when no maximum is given: 6,887 of
   the pair's 9,694 time points (tt) were at that 1 ns cap, between clock edges
   where the error control would have taken longer steps. With a 5 ns cap the
   pair took 4,431 points at tt and the channel 4,364 against 10,135. In the CI
   run of commit 18bc16e, against the release run of eec3bb0 with the 1 ns cap,
   every code, trim cycle count and table figure was the same at all five
   corners; the pair's offsets moved by at most 10 nV and its output common
   mode by at most 2.1 uV, the channel's offset and common mode not at all in
   the printed digits, and the DAC's excursion by -7.4 to +6.1 mV (226.3 against
   233.7 mV at ss_cold, limit 300 mV). Runs of the same decks by hand, outside
   signoff and so without its ngspice settings, had moved the pair's output
   common mode by up to 0.91 mV; those runs were left out. Both trim benches
   use the 5 ns cap.

CI went past its 40 minutes
   With the pair's benches added, `.ci/run` took 44 minutes here and 47 on CI's
   machine. The three configurations ran on shares of 6, 4 and 1 runs: while
   one configuration was in its planted-fault stage (one or two runs, about
   five minutes) or the channel in its last runs, the other could not take the
   idle cores. The release run of commit eec3bb0 (quantizers held, itl2=15)
   still took 42.5 minutes, the channel's share the last to end. With the trim
   transients' 5 ns cap and shares of 6 and 6, `.ci/run` of commit 18bc16e took
   37 minutes (2,224 s) here: the channel's spec stage 28.7 minutes, the pair's
   32.9, then their fault stages.

The one-decision-at-a-time attempt ran out of memory
   The literal attempt of `make iq-attempts` runs the 66 decisions of a sample
   as AC runs in one ngspice process, and with keepopinfo every run keeps a plot
   of all the pair's nodes and its operating point: the process grew past 8 GB.
   Three of them beside the start of `make iq200-recheck` ran the machine out of
   memory, and the runs of ss_cold 141 and ss_hot 132 were killed; ss_cold 40
   finished, and runs/iq_attempt_literal.txt holds it alone. Not mended here:
   the decisions need only the four outputs and vdd saved, or each run's plots
   destroyed once read, and the attempt must run with nothing else beside it.

The matching bench judged the trims at the corner without reading the pair there
   The iq bench checked that both channels work (own gain within 2 dB of 6.02 dB
   a setting, output common mode within 100 mV of VDD/2) only in its run before
   trim at 25 C. The run that judges the trims, at the corner's temperature with
   the codes held, read nothing of the pair's operating point, so a sample
   railed or out of its common-mode range there would have been judged on its
   ratio alone. The held run now prints each channel's own gain at 1 MHz and its
   output common mode at every setting, iq_in_range needs them inside the same
   windows, and each sample prints the largest departures of both runs
   (trim_gain_error_db, trim_ocm_mv, held_gain_error_db, held_ocm_mv). The
   200-sample record was made with the bench before this change; `make
   iq200-recheck` ran its 25 samples that missed, and three that passed at each
   corner, again with the bench as it is (runs/iq200_recheck.txt): every one has
   both channels working with the codes held at the corner (own gain within
   1.06 dB of nominal, common mode within 63 mV), and every figure and verdict
   is the same as in the record. The 16 samples of the CI run of commit 18bc16e
   all have working_held = 1.
