Design notes
============

Each failure met while building the first cut, with its cause and the fix. The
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

Slow bias lines after en
   With the larger sinks, pga1's sink gate line took 1.3 us to rise, fed at
   10 uA through two levels of reference. The gate-line references of pga1 now
   run at 40 uA, and the lines settle 0.6 us after en at tt.

DAC took 30 us to settle after en
   160 pF of unit gates hung on a gate line driven by a 5 uA diode. The unit is
   now a quarter of the area (DNL sigma 0.19 LSB at ss_cold over 120 seeds), the
   return replica runs at four times the unit density, the diode takes 20 uA,
   and a self-stopping kick pulls the line down while it is far above its level.
   It settles to 1 % in 2.0 us at ss_hot. During the kick the model takes the
   floating mid nodes of the stacked units below ground (to -3.2 V) for about
   0.1 us; this is still to be checked against the junctions in layout.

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
