Code held on a chain without its code source, which must give no figures
* expect: ngspice_errors=1..100
.param vdd=1.8
.temp 125
vsup vdd 0 {vdd}
vref iref 0 0.9
rsrc inp inn 2k
boutp outp 0 v = 0.9
boutn outn 0 v = 0.9

.control
set num_threads=1
op
set code = 93
.endc

.include benches/lib/held_25c.inc
.include benches/lib/held.inc
.end
