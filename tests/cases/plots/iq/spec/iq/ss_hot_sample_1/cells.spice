* The cells of bench iq
* pga1
.subckt pga1 vdd vss
.ends pga1
