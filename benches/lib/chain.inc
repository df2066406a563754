xchain vdd 0 inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q chain
