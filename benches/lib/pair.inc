xpair vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4 pair
