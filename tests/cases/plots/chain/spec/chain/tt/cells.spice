* The cells of bench chain
* pga1, extracted by Magic
.subckt pga1 vdd vss
.ends pga1
* bias
.subckt bias vdd vss
.ends bias
