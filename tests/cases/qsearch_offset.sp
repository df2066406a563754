Quantizer offset search against a comparator with a 0.7 mV threshold
* expect: offset_mv=0.63..0.77
.param vdd=1.8
vsup vdd 0 {vdd}
vdiff diff 0 dc 0
bq q 0 v = v(diff) > 0.7m ? {vdd} : 0
.control
set num_threads=1
.endc
.include benches/lib/qsearch.inc
.control
echo "offset_mv = $&offset_mv"
.endc
.end
