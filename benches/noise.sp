VARBIC input-referred noise at 30 dB
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain.inc
.include benches/lib/code.inc
.include benches/lib/chain.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1

* POLY RESISTOR PROBE
* one res_high_po unit off the chain, to show that the kit's poly resistors
* make noise in .noise at this corner, and the temperature for 4kT
xprobe probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
iprobe 0 probe dc 1u ac 1
btemp celsius 0 v = temper

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
* ngspice has no periodic noise analysis, so this is .noise about the idle
* operating point, with the quantizer neither auto-zeroing nor strobing: an
* estimate for the clocked circuit.

* POLY RESISTOR
op
let four_kt = 4*1.380649e-23*(v(celsius) + 273.15)
let probe_ohm = v(probe)/1u
set four_kt = "$&four_kt"
set probe_ohm = "$&probe_ohm"
noise v(probe) iprobe lin 1 1e6 1e6
let poly_noise_ratio = onoise_spectrum^2/($four_kt*$probe_ohm)
echo "poly_noise_ratio = $&poly_noise_ratio"

* SOURCE INCLUDED, 1 MHZ
noise v(outp,outn) iin lin 1 1e6 1e6
set in_with_source = "$&inoise_spectrum"

* SOURCE SILENT
* The mixer's 2 kOhm is made noiseless, so every figure below is the chain's
* own noise. Its share at 1 MHz, found against the run above, must be 4kT/R.
alter rsrc noisy=0
noise v(outp,outn) iin lin 1 1e6 1e6
let in_density_pa = 1e12*inoise_spectrum
let source_density_pa = 1e12*sqrt($in_with_source^2 - inoise_spectrum^2)
let source_4ktr_pa = 1e12*sqrt($four_kt/2000)
echo "in_density_pa = $&in_density_pa"
echo "source_density_pa = $&source_density_pa"
echo "source_4ktr_pa = $&source_4ktr_pa"

* 10 KHZ TO 25 MHZ
* A decade sweep from 10 kHz stops short of 25 MHz, so the band is integrated
* in two pieces that meet at 10 MHz and added in power.
noise v(outp,outn) iin dec 20 1e4 1e7
set in_low = "$&inoise_total"
set out_low = "$&onoise_total"
noise v(outp,outn) iin lin 31 1e7 25e6
let in_rms_na = 1e9*sqrt($in_low^2 + inoise_total^2)
let out_rms_uv = 1e6*sqrt($out_low^2 + onoise_total^2)
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
.endc
.end
