VARBIC first stage alone, current gain steps at 1 MHz
.include circuits/bias.spice
.include circuits/dac.spice
.include circuits/pga2.spice
.include circuits/cmfb.spice

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iiref vdd iref 10u
ven en 0 {vdd}

* BIAS LINE AND TRIM DAC AT MID-CODE
xbias vdd 0 iref en ib ib_pga2 ib_cmfb ib_dac ib_quant
+ open_pga1 open_pga2 open_cmfb open_dac open_quant bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 inp inn idac en ib_dac dac
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 {vdd}

* MIXER
rsrc inp inn 2k
csrcp inp 0 0.5p
csrcn inn 0 0.5p
iin inn inp dc 0 ac 1

* FIRST STAGE
* R_F returns close on the inputs, as in the chain
vsel2 sel1_x2 0 0
vsel4 sel1_x4 0 0
xdut vdd 0 inp inn inp inn xp xn sel1_x2 sel1_x4 en ib idac pga1

* SECOND STAGE
* pga2 at x1 with its common-mode loop, as in the chain; ammeters between the
* stages read the first stage's output currents
vmp xp xpb 0
vmn xn xnb 0
vs22 sel2_x2 0 0
vs24 sel2_x4 0 0
vs28 sel2_x8 0 0
xpga2 vdd 0 xpb xnb xpb xnb outp outn ocm vcmfb sel2_x2 sel2_x4 sel2_x8 en ib_pga2 pga2
xcmfb vdd 0 ocm vcmfb en ib_cmfb cmfb
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
op
let supply = v(vdd)
let stage_output = v(xp)
set high = "$&supply"
echo "xp_v = $&stage_output"

* THREE SETTINGS
* the differential output current over the 1 A of AC input current
ac lin 1 1e6 1e6
let gain = db((i(vmp) - i(vmn))/2)
set gain1 = "$&gain"
echo "gain_x1_db = $&gain"

alter vsel2 dc=$high
ac lin 1 1e6 1e6
let gain = db((i(vmp) - i(vmn))/2)
set gain2 = "$&gain"
echo "gain_x2_db = $&gain"

alter vsel2 dc=0
alter vsel4 dc=$high
ac lin 1 1e6 1e6
let gain = db((i(vmp) - i(vmn))/2)
set gain4 = "$&gain"
echo "gain_x4_db = $&gain"

* STEPS
let step1 = $gain2 - $gain1
let step2 = $gain4 - $gain2
let worst = abs(step1 - 20*log10(2))
if abs(step2 - 20*log10(2)) > worst
  let worst = abs(step2 - 20*log10(2))
end
echo "step1_db = $&step1"
echo "step2_db = $&step2"
echo "step_error_db = $&worst"
.endc
.end
