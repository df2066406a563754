.subckt chain vdd vss inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
* R_F returns close on the stage inputs and the common-mode loop on vcmfb
xloops vdd vss inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ xp xn inp inn xp xn vcmfb vcmfb chain_open
.ends chain

* The same wiring with the three loops brought out, so that the loop benches can
* place their probes where the chain closes them.
.subckt chain_open vdd vss inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ xp xn fb1p fb1n fb2p fb2n vcmfb_out vcmfb_in

* BIAS
* the Q channel's lines stay open
xbias vdd vss iref en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ open_pga1 open_pga2 open_cmfb open_dac open_quant bias

* TRIM DAC
xdac vdd vss d0 d1 d2 d3 d4 d5 d6 d7 inp inn idac en ib_dac dac

* FIRST STAGE
xpga1 vdd vss inp inn fb1p fb1n xp xn sel1_x2 sel1_x4 en ib_pga1 idac pga1

* SECOND STAGE AND LOAD
xpga2 vdd vss xp xn fb2p fb2n outp outn ocm vcmfb_in sel2_x2 sel2_x4 sel2_x8 en ib_pga2 pga2
xcmfb vdd vss ocm vcmfb_out en ib_cmfb cmfb

* QUANTIZER
xquant vdd vss outp outn ocm az strobe q en ib_quant quantizer

* WIRE LOADS
* estimates for the routing between blocks, not drawn capacitors
cw_inp inp vss 30f
cw_inn inn vss 30f
cw_xp xp vss 40f
cw_xn xn vss 40f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_ocm ocm vss 20f
cw_vcmfb vcmfb_in vss 20f

.ends chain_open
