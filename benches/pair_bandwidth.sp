VARBIC pair bandwidth at 30 dB, both trim ends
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
let bw_least = 1e6
let peaking_most = -100

* TRIM ENDS
* gain and phase codes at 0 and 0, then at 63 and 31, with both channels
* driven in each sweep
foreach end 0 1
  let gain_trim = 63*$end
  let phase_trim = 31*$end
  alter vgtcode dc=$&gain_trim
  alter vptcode dc=$&phase_trim
  set code = "$&gain_trim"
  ac dec 40 1e5 1e9

  foreach channel i q
    let vod = v(outp_$channel)-v(outn_$channel)
    meas ac ref_db find vdb(vod) at=1e6
    let edge = ref_db - 3
    meas ac f3db when vdb(vod)=edge fall=1
    meas ac peak_db max vdb(vod)
    let bw = f3db/1e6
    let peaking = peak_db - ref_db
    echo "bw_{$channel}_code{$code}_mhz = $&bw"
    echo "peaking_{$channel}_code{$code}_db = $&peaking"
    if bw < const.bw_least
      let const.bw_least = bw
    end
    if peaking > const.peaking_most
      let const.peaking_most = peaking
    end
  end
end

* FIGURES
setplot const
echo "bw_mhz = $&bw_least"
echo "peaking_db = $&peaking_most"
.endc
.end
