* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 10u

* MIXERS
* quiet Norton sources: 2 kOhm across each channel's inputs and 0.5 pF on each pin
rsrc_i inp_i inn_i 2k
csrcp_i inp_i 0 0.5p
csrcn_i inn_i 0 0.5p
rsrc_q inp_q inn_q 2k
csrcp_q inp_q 0 0.5p
csrcn_q inn_q 0 0.5p

* LOADS
clp_i outp_i 0 1p
cln_i outn_i 0 1p
clp_q outp_q 0 1p
cln_q outn_q 0 1p
