VARBIC gain trim pair, R_T and pair ratio over the 64 codes at 1 MHz
.include benches/lib/bits.inc

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* CODES
* Q takes the code on node qcode, I its complement
vcode qcode 0 0
bicode icode 0 v = 63 - v(qcode)
xqbits qcode q7 q6 q5 q4 q3 q2 q1 q0 code_bits
xibits icode i7 i6 i5 i4 i3 i2 i1 i0 code_bits

* MIXER STAND-INS
* quiet Norton sources, 2 kOhm across the pins and 0.5 pF on each pin
rmixq qpinp qpinn 2k
cmixqp qpinp 0 0.5p
cmixqn qpinn 0 0.5p
imixq qpinn qpinp dc 0 ac 1
rmixi ipinp ipinn 2k
cmixip ipinp 0 0.5p
cmixin ipinn 0 0.5p
imixi ipinn ipinp dc 0 ac 1

* TRIMS
xq vdd 0 qpinp qpinn qx1p qx1n q0 q1 q2 q3 q4 q5 en gtrim
xi vdd 0 ipinp ipinn ix1p ix1n i0 i1 i2 i3 i4 i5 en gtrim

* PGA1 INPUT STAND-INS
* X1 held by sources whose current is the channel's input current. The first
* stage holds X1 between 0.30 and 0.45 V over the corners, so every figure is
* the worse of the two ends.
vpga1qp qx1p 0 0.35
vpga1qn qx1n 0 0.35
vpga1ip ix1p 0 0.35
vpga1in ix1n 0 0.35

* CAPACITANCE PROBE
* a third trim at Q's code between sources. Lead p is driven at its x1 side and
* lead n at its pin side, each with the other side AC-grounded, and the
* imaginary part of the current gives the capacitance.
xc vdd 0 cpinp cpinn cx1p cx1n q0 q1 q2 q3 q4 q5 en gtrim
vcpinp cpinp 0 dc 0.35 ac 0
vcx1p cx1p 0 dc 0.35 ac 1
vcpinn cpinn 0 dc 0.35 ac 1
vcx1n cx1n 0 dc 0.35 ac 0

.control
set num_threads=1
let omega = 2*pi*1e6
let rt_max = 0
let step_max = -1
let step_min = 1
let span_min = 10
let cx1_max = 0
let cx1_code = 0
let cpin_max = 0
let cpin_code = 0
let rt_code0 = 0
let rt_code63 = 0
let ratio0 = 0
let ratio_last = 0

* ONE AC POINT PER CODE AT EACH X1 LEVEL
* R_T of a lead is its pin voltage over its current. Figures are kept in the
* const plot, because each analysis opens a plot of its own.
foreach level 0.30 0.45
  alter vpga1qp dc=$level
  alter vpga1qn dc=$level
  alter vpga1ip dc=$level
  alter vpga1in dc=$level
  alter vcpinp dc=$level
  alter vcx1p dc=$level
  alter vcpinn dc=$level
  alter vcx1n dc=$level
  let code = 0
  while code < 64
    alter vcode dc=$&code
    ac lin 1 1e6 1e6
    let rt = vector(4)
    let rt[0] = real(v(qpinp)/i(vpga1qp))
    let rt[1] = real(v(qpinn)/i(vpga1qn))
    let rt[2] = real(v(ipinp)/i(vpga1ip))
    let rt[3] = real(v(ipinn)/i(vpga1in))
    let ratio = db((i(vpga1qp) - i(vpga1qn))/(i(vpga1ip) - i(vpga1in)))
    let cx1 = -1e15*imag(i(vcx1p))/omega
    let cpin = -1e15*imag(i(vcpinn))/omega
    if vecmax(rt) > const.rt_max
      let const.rt_max = vecmax(rt)
    end
    if code = 0
      if vecmax(rt[0,1]) > const.rt_code0
        let const.rt_code0 = vecmax(rt[0,1])
      end
      let const.ratio0 = ratio
    else
      let step = ratio - const.ratio_last
      if step > const.step_max
        let const.step_max = step
      end
      if step < const.step_min
        let const.step_min = step
      end
    end
    if code = 63
      if vecmax(rt[0,1]) > const.rt_code63
        let const.rt_code63 = vecmax(rt[0,1])
      end
      let span = (ratio - const.ratio0)/2
      if span < const.span_min
        let const.span_min = span
      end
    end
    let const.ratio_last = ratio
    if cx1 > const.cx1_max
      let const.cx1_max = cx1
      let const.cx1_code = code
    end
    if cpin > const.cpin_max
      let const.cpin_max = cpin
      let const.cpin_code = code
    end
    destroy
    let code = code + 1
  end
end

* FIGURES
setplot const
echo "r_t_max_ohm = $&rt_max"
echo "r_t_code0_ohm = $&rt_code0"
echo "r_t_code63_ohm = $&rt_code63"
echo "pair_span_db = $&span_min"
echo "pair_step_max_db = $&step_max"
echo "pair_step_min_db = $&step_min"
echo "c_x1_max_ff = $&cx1_max"
echo "c_x1_max_code = $&cx1_code"
echo "c_pin_max_ff = $&cpin_max"
echo "c_pin_max_code = $&cpin_code"
.endc
.end
