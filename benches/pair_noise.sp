VARBIC pair input-referred noise of the Q channel at 30 dB, gain trim ends
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin_q inn_q inp_q dc 0 ac 1

.control
set num_threads=1
* KLU is left out because ngspice refuses .noise with it; the shunt stays.
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option rshunt=1e12 itl2=15
* ngspice has no periodic noise analysis, so this is .noise about the idle
* operating point, with the quantizers neither auto-zeroing nor strobing: an
* estimate for the clocked circuit.

* SOURCE INCLUDED, 1 MHZ
* Q's gain code at 0, its R_T at the highest
alter vgtcode dc=0
alter vptcode dc=0
noise v(outp_q,outn_q) iin_q lin 1 1e6 1e6
set in_with_source = "$&inoise_spectrum"
let four_kt = 4*1.380649e-23*(@rsrc_q[temp] + 273.15)
set four_kt = "$&four_kt"

* SOURCE SILENT
* Both mixers' 2 kOhm are made noiseless, so every figure below is the pair's
* own noise. Q's source share at 1 MHz, found against the run above, must be
* 4kT/R.
alter rsrc_q noisy=0
alter rsrc_i noisy=0

* GAIN TRIM ENDS
* Gain and phase codes at 0 and 0, then 63 and 31. At 103 points a decade
* from 10 kHz, the last point is 25.003 MHz, so one sweep covers the band.
foreach code 0 63
  let phase_trim = 31*$code/63
  alter vgtcode dc=$code
  alter vptcode dc=$&phase_trim
  noise v(outp_q,outn_q) iin_q dec 103 1e4 25.01e6
  let in_rms = 1e9*inoise_total
  echo "noise_code{$code}_na = $&in_rms"
  set in_code{$code} = "$&in_rms"
  if $code = 0
    setplot previous
    let at_1mhz = abs(frequency - 1e6) lt 1e3
    let in_1mhz = vecmax(inoise_spectrum*at_1mhz)
    let source_density_pa = 1e12*sqrt($in_with_source^2 - in_1mhz^2)
    let source_4ktr_pa = 1e12*sqrt($four_kt/2000)
    echo "source_density_pa = $&source_density_pa"
    echo "source_4ktr_pa = $&source_4ktr_pa"
  end
end

* FIGURES
let ratio_db = 20*log10($in_code0/$in_code63)
echo "noise_ratio_db = $&ratio_db"
.endc
.end
