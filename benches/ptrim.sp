VARBIC phase trim, Q against I
.include circuits/ptrim.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* CODES
* Q takes the code on vq0 to vq4, I its complement on vi0 to vi4
vq0 tq0 0 0
vq1 tq1 0 0
vq2 tq2 0 0
vq3 tq3 0 0
vq4 tq4 0 0
vi0 ti0 0 {vdd}
vi1 ti1 0 {vdd}
vi2 ti2 0 {vdd}
vi3 ti3 0 {vdd}
vi4 ti4 0 {vdd}

* CHANNEL OUTPUTS
* each channel's output as pga2 drives it: 2 x 1 kOhm of res_high_po, 1 pF
* per side and a differential AC current; vcm_loop_* stand in for the
* common-mode loop and hold the centre taps at vdd/2
vcm_loop_q ocm_q 0 {vdd/2}
xrlp_q outp_q ocm_q 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
xrln_q ocm_q outn_q 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
clp_q outp_q 0 1p
cln_q outn_q 0 1p
iac_q outn_q outp_q dc 0 ac 1
xq vdd 0 outp_q outn_q tq0 tq1 tq2 tq3 tq4 en ptrim

vcm_loop_i ocm_i 0 {vdd/2}
xrlp_i outp_i ocm_i 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
xrln_i ocm_i outn_i 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
clp_i outp_i 0 1p
cln_i outn_i 0 1p
iac_i outn_i outp_i dc 0 ac 1
xi vdd 0 outp_i outn_i ti0 ti1 ti2 ti3 ti4 en ptrim

* BARE CHANNEL
* the same output without a phase trim, for the residual at code 0
vcm_loop_b ocm_b 0 {vdd/2}
xrlp_b outp_b ocm_b 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
xrln_b ocm_b outn_b 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
clp_b outp_b 0 1p
cln_b outn_b 0 1p
iac_b outn_b outp_b dc 0 ac 1

* LARGEST BIT
* both outputs on one AC source, at code 16 and at code 0; the difference is
* the largest bit's series Ron and C
vpole_on pole_on 0 dc {vdd/2} ac 1
vpole_off pole_off 0 dc {vdd/2} ac 1
xpole_on vdd 0 pole_on pole_on 0 0 0 0 vdd en ptrim
xpole_off vdd 0 pole_off pole_off 0 0 0 0 0 en ptrim

.control
set num_threads=1
let supply = @vdd[dc]
set high = "$&supply"

* ALL CODES
* Q lags I more at every higher code, so a step is the fall of the pair
* phase. The capacitance per output comes from the half circuit's admittance,
* 2 I / Vod with 1 A of AC drive.
set step_max = -1e3
set step_min = 1e3
set code = 0
while $code < 32
  let code = $code
  let q0 = floor(code/1) - 2*floor(code/2)
  let q1 = floor(code/2) - 2*floor(code/4)
  let q2 = floor(code/4) - 2*floor(code/8)
  let q3 = floor(code/8) - 2*floor(code/16)
  let q4 = floor(code/16) - 2*floor(code/32)
  let vq0 = q0*supply
  let vq1 = q1*supply
  let vq2 = q2*supply
  let vq3 = q3*supply
  let vq4 = q4*supply
  let vi0 = (1-q0)*supply
  let vi1 = (1-q1)*supply
  let vi2 = (1-q2)*supply
  let vi3 = (1-q3)*supply
  let vi4 = (1-q4)*supply
  alter vq0 dc=$&vq0
  alter vq1 dc=$&vq1
  alter vq2 dc=$&vq2
  alter vq3 dc=$&vq3
  alter vq4 dc=$&vq4
  alter vi0 dc=$&vi0
  alter vi1 dc=$&vi1
  alter vi2 dc=$&vi2
  alter vi3 dc=$&vi3
  alter vi4 dc=$&vi4
  ac lin 4 10e6 25e6
  let pair = 180/pi*ph((v(outp_q)-v(outn_q))/(v(outp_i)-v(outn_i)))
  let pair10 = pair[0]
  let pair25 = pair[3]
  let cq = imag(2/(v(outp_q)-v(outn_q)))/(2*pi*frequency[0])
  let cq0 = cq[0]
  if $code = 0
    set first10 = "$&pair10"
    set first25 = "$&pair25"
    set cq_first = "$&cq0"
    let cb = imag(2/(v(outp_b)-v(outn_b)))/(2*pi*frequency[0])
    let cb0 = cb[0]
    set cbare = "$&cb0"
  else
    let step = $last10 - pair10
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  if $code = 31
    set cq_last = "$&cq0"
  end
  set last10 = "$&pair10"
  set last25 = "$&pair25"
  let next = code + 1
  set code = "$&next"
end

* FIGURES
let pair_step_max_deg = $step_max
let pair_step_min_deg = $step_min
let pair_span_deg = ($first10 - $last10)/2
let pair_span_25m_deg = ($first25 - $last25)/2
let c_on_ff = 1e15*($cq_last - $cq_first)
let c_off_ff = 1e15*($cq_first - $cbare)
echo "pair_step_max_deg = $&pair_step_max_deg"
echo "pair_step_min_deg = $&pair_step_min_deg"
echo "pair_span_deg = $&pair_span_deg"
echo "pair_span_25m_deg = $&pair_span_25m_deg"
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"

* RON POLE
* the largest bit's admittance is jwC/(1 + jw Ron C), so Im/Re = 1/(w Ron C)
let ybit = i(vpole_off) - i(vpole_on)
let ron_pole = frequency*imag(ybit)/real(ybit)
let ron_pole_mhz = ron_pole[3]/1e6
echo "ron_pole_mhz = $&ron_pole_mhz"
.endc
.end
