Quantizer offset search against a comparator with a threshold of -1.3 mV
* expect: offset_mv=-1.37..-1.23
.param vdd=1.8
vsup vdd 0 {vdd}
vdiff diff 0 dc 0
bq q 0 v = v(diff) > -1.3m ? {vdd} : 0
.control
set num_threads=1
.endc
.include benches/lib/qsearch.inc
.control
echo "offset_mv = $&offset_mv"
.endc
.end
