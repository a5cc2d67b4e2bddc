MDelay triggering and reset edges, one inner stage measured in the same run

* SUPPLY AND INPUT
* A is a straight ramp of 83.3 ps from rail to rail, 50 ps from 20% to 80%.
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 200p 0 283.3p {vdd} 2.2n {vdd} 2.2833n 0)

* DEVICE UNDER TEST
* Z carries 20 fF, about the CK pins of four latches and their wire.
XDUT a z vdd 0 sbd_mdelay4_1
CZ z 0 20f

.tran 1p 3.5n

* EDGES
.meas tran trigger_s TRIG v(a) VAL={vdd/2} RISE=1 TARG v(z) VAL={vdd/2} RISE=1
.meas tran reset_s TRIG v(a) VAL={vdd/2} FALL=1 TARG v(z) VAL={vdd/2} FALL=1
.meas tran stage_s TRIG v(xdut.n2) VAL={vdd/2} RISE=1 TARG v(xdut.n3) VAL={vdd/2} RISE=1

* FIGURES
.meas tran trigger_ps PARAM='trigger_s*1e12'
.meas tran reset_ps PARAM='reset_s*1e12'
.meas tran stage_ps PARAM='stage_s*1e12'
.meas tran reset_ratio PARAM='reset_s/stage_s'

.end
