VARBIC datasheet
================

VARBIC amplifies the differential output current of a 77 GHz FMCW radar mixer
(2 kOhm Norton impedance) by 0 to 30 dB in 6 dB steps into a 2 x 1 kOhm
resistive load. Gain is the differential output voltage over the input current
times 2 kOhm. An on-chip eight-decision search trims the output offset through
an 8-bit current DAC, and the code can be read out and written back.

Supply 1.62 to 1.98 V, -40 to 125 C, SKY130. The clock (10 MHz) and the 10 uA
reference current come from outside.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - mixer current, near 0.35 V; positive current into inp gives a positive
       output
   * - outp, outn
     - out
     - differential output, common mode VDD/2, 0.4 Vppd at 2 MHz
   * - iref
     - in
     - 10 uA into the pin, constant over temperature
   * - en
     - in
     - high enables; low turns every current off
   * - g[2:0]
     - in
     - gain code: 0 to 5 give 0 to 30 dB, 6 and 7 give 30 dB
   * - clk
     - in
     - 10 MHz trim clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim
     - in
     - a rising edge starts one search
   * - trim_done, code[7:0]
     - out
     - search finished; the code found
   * - code_in[7:0], code_load
     - in
     - code_load high for one clock loads code_in into the DAC
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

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

Offset trim
-----------

The search starts on the first clock edge after a rising edge of trim has passed
a two-flop synchroniser. It holds the stages at 30 dB whatever g is, so one DAC
code is 3.2 mV at the output, and takes eight decisions from mid-code, four
clock cycles each (settle, auto-zero, amplify, strobe). trim_done rises 37 to 38
clock periods after trim, and the decode of g returns.

A code is valid only for the source impedance it was found with. Shorted inputs
put the first stage's Vgs mismatch across a few ohms and drive the search to a
rail; open inputs leave out the offset that the 2 kOhm source converts. The
tester therefore trims with the mixer connected and quiet:

1. Connect the mixer with no RF input (zero Norton current, 2 kOhm across the
   inputs). Hold the die at 25 C.
2. Assert en, release rst_n and run clk at 10 MHz. Wait 5 us for the DAC and the
   loops to settle.
3. Raise trim and wait for trim_done (at most 40 clock cycles).
4. Read code[7:0] and store it.
5. Check the offset hot and cold with the code held, writing it back through
   code_in and code_load after any reset.

Start-up
--------

When en rises, the bias lines, the DAC and the two stages' loops start
together, and for a short time the first stage's feedback pulls the input
pins up through R_F before the input sinks have their current. The mixer's
outputs must stand this excursion. The chain bench (en at 0.2 us, trim at
3 us, the whole chain with the logic in d_cosim) prints the highest voltage of
either input pin and either output between en and the trim; in the CI run of
this release, on the extracted first stage:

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
     - 1.48
     - 1.28
     - 1.35
     - 1.89
     - 1.88
   * - DAC nodes, lowest and highest (V)
     - -0.13, 1.86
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

Performance
-----------

The figures are those of the README's results table, from the run named there.
