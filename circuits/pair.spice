.subckt pair vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
* R_F returns close on each X1 and the common-mode loops on vcmfb
xloops vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_i x1n_i xp_i xn_i x1p_i x1n_i xp_i xn_i vcmfb_i vcmfb_i
+ x1p_q x1n_q xp_q xn_q x1p_q x1n_q xp_q xn_q vcmfb_q vcmfb_q pair_open
.ends pair

* The same wiring with each channel's X1 and its three loops brought out, so
* that the loop benches can place their probes where the pair closes them.
.subckt pair_open vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_i x1n_i xp_i xn_i fb1p_i fb1n_i fb2p_i fb2n_i vcmfb_out_i vcmfb_in_i
+ x1p_q x1n_q xp_q xn_q fb1p_q fb1n_q fb2p_q fb2n_q vcmfb_out_q vcmfb_in_q

* BIAS
xbias vdd vss iref en ib_pga1_i ib_pga2_i ib_cmfb_i ib_dac_i ib_quant_i
+ ib_pga1_q ib_pga2_q ib_cmfb_q ib_dac_q ib_quant_q bias

* TRIM CODES
* Q takes the codes and I their complement
xcomplement vdd vss g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ gb0 gb1 gb2 gb3 gb4 gb5 pb0 pb1 pb2 pb3 pb4 complement

* CHANNELS
xi vdd vss inp_i inn_i outp_i outn_i en ib_pga1_i ib_pga2_i ib_cmfb_i ib_dac_i ib_quant_i
+ di0 di1 di2 di3 di4 di5 di6 di7 sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i
+ gb0 gb1 gb2 gb3 gb4 gb5 pb0 pb1 pb2 pb3 pb4
+ x1p_i x1n_i xp_i xn_i fb1p_i fb1n_i fb2p_i fb2n_i vcmfb_out_i vcmfb_in_i channel
xq vdd vss inp_q inn_q outp_q outn_q en ib_pga1_q ib_pga2_q ib_cmfb_q ib_dac_q ib_quant_q
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_q x1n_q xp_q xn_q fb1p_q fb1n_q fb2p_q fb2n_q vcmfb_out_q vcmfb_in_q channel
.ends pair_open

* One channel of the pair on its own bias lines: the chain's blocks as in
* chain.spice, the gain trim between the pins and X1 and the phase trim on the
* outputs.
.subckt channel vdd vss inp inn outp outn en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ d0 d1 d2 d3 d4 d5 d6 d7 sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ t0 t1 t2 t3 t4 t5 u0 u1 u2 u3 u4
+ x1p x1n xp xn fb1p fb1n fb2p fb2n vcmfb_out vcmfb_in

* GAIN TRIM
xgtrim vdd vss inp inn x1p x1n t0 t1 t2 t3 t4 t5 en gtrim

* TRIM DAC
xdac vdd vss d0 d1 d2 d3 d4 d5 d6 d7 x1p x1n idac en ib_dac dac

* FIRST STAGE
xpga1 vdd vss x1p x1n fb1p fb1n xp xn sel1_x2 sel1_x4 en ib_pga1 idac pga1

* SECOND STAGE AND LOAD
xpga2 vdd vss xp xn fb2p fb2n outp outn ocm vcmfb_in sel2_x2 sel2_x4 sel2_x8 en ib_pga2 pga2
xcmfb vdd vss ocm vcmfb_out en ib_cmfb cmfb

* QUANTIZER
xquant vdd vss outp outn ocm az strobe q en ib_quant quantizer

* PHASE TRIM
xptrim vdd vss outp outn u0 u1 u2 u3 u4 en ptrim

* WIRE LOADS
* estimates for the routing between blocks, as in the single channel, with the
* pins' short run to the gain trim
cw_pinp inp vss 20f
cw_pinn inn vss 20f
cw_x1p x1p vss 30f
cw_x1n x1n vss 30f
cw_xp xp vss 40f
cw_xn xn vss 40f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_ocm ocm vss 20f
cw_vcmfb vcmfb_in vss 20f

.ends channel
