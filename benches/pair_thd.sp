VARBIC pair distortion at 0.4 Vppd, 2 MHz, 30 dB, both trim ends
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin_i inn_i inp_i dc 0 ac 1 sin(0 1u 2meg)
iin_q inn_q inp_q dc 0 ac 1 sin(0 1u 2meg)

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15
save outp_i outn_i outp_q outn_q vdd

* TRIM ENDS
* gain and phase codes at 0 and 0, then at 63 and 31; both channels carry
* their tone in the same run
foreach end 0 1
  let gain_trim = 63*$end
  let phase_trim = 31*$end
  alter vgtcode dc=$&gain_trim
  alter vptcode dc=$&phase_trim
  set code = "$&gain_trim"

  * INPUT FOR 0.4 VPPD
  ac lin 1 2meg 2meg
  let amp_i = 0.2/abs(v(outp_i)-v(outn_i))
  let amp_q = 0.2/abs(v(outp_q)-v(outn_q))
  let input_i = 1e6*amp_i
  let input_q = 1e6*amp_q
  echo "input_i_code{$code}_ua = $&input_i"
  echo "input_q_code{$code}_ua = $&input_q"
  alter @iin_i[sin] = [ 0 $&amp_i 2meg ]
  alter @iin_q[sin] = [ 0 $&amp_q 2meg ]

  * RECORD
  * Four periods to settle, then two whole periods for figures.py. Steps of
  * 2 ns (250 a period) move THD by 0.01 dB at ss_hot against the channel's
  * 0.5 ns and take a third of the time.
  tran 2n 3u 2u
  linearize
  let vod_i = v(outp_i)-v(outn_i)
  let vod_q = v(outp_q)-v(outn_q)
  wrdata wave_i_code{$code}.txt vod_i
  wrdata wave_q_code{$code}.txt vod_q
  foreach channel i q
    let ocm_error = 1000*(mean(v(outp_$channel)+v(outn_$channel))/2 - v(vdd)[0]/2)
    echo "ocm_error_{$channel}_code{$code}_mv = $&ocm_error"
  end
end
echo "tone_hz = 2e6"
.endc
.end
