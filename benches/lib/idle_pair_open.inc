* QUANTIZERS AS THE TRIM LEAVES THEM
* With az and strobe held low, each quantizer's arming latch (set by the first
* az pulse, then held) and its SR latch (the last decision) are bistable. An
* operating point from scratch lands on either side, or on the metastable point
* between, wherever the solver's path leads: armed, the input switches join the
* coupling capacitors to the outputs; unarmed, they are open. In one matching
* run that moved Q against I by 0.07 degrees at 10 MHz, 30 dB. These sources
* hold both latches as in use after a trim, armed and holding 0; each carries
* only the latch's leakage.
varmed_i xpair.xi.xquant.armed 0 {vdd}
vdecision_i xpair.xi.xquant.state 0 0
varmed_q xpair.xq.xquant.armed 0 {vdd}
vdecision_q xpair.xq.xquant.state 0 0
