* STATIC DIGITAL INPUTS
* enabled, quantizer idle
ven en 0 {vdd}
vaz az 0 0
vstrobe strobe 0 0
