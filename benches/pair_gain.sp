VARBIC pair gain steps at 1 MHz, both trim ends
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin_i inn_i inp_i dc 0 ac 1
iin_q inn_q inp_q dc 0 ac 1

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15

* TRIM ENDS
* Gain and phase codes at 0 and 0, then at 63 and 31. Both channels are driven
* in each run, since the crosstalk bench finds no coupling between them.
foreach end 0 1
  let gain_trim = 63*$end
  let phase_trim = 31*$end
  alter vgtcode dc=$&gain_trim
  alter vptcode dc=$&phase_trim
  set code = "$&gain_trim"

  * SIX SETTINGS
  * gain is Vod over Iin x 2 kOhm, with 1 A of AC input
  foreach g 0 1 2 3 4 5
    alter vgcode dc=$g
    ac lin 1 1e6 1e6
    let gain_i = db(v(outp_i)-v(outn_i)) - db(2000)
    let gain_q = db(v(outp_q)-v(outn_q)) - db(2000)
    echo "gain_i_code{$code}_g$g = $&gain_i"
    echo "gain_q_code{$code}_g$g = $&gain_q"
  end
end
.endc
.end
