* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 10u

* MIXER
* quiet Norton source: 2 kOhm across the inputs and 0.5 pF on each pin
rsrc inp inn 2k
csrcp inp 0 0.5p
csrcn inn 0 0.5p

* LOADS
clp outp 0 1p
cln outn 0 1p
