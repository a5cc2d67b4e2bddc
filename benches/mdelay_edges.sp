MDelay triggering and reset edges, one inner stage measured in the same run

* SUPPLY AND INPUTS
* A is a straight ramp of 83.3 ps from rail to rail, 50 ps from 20% to 80%.
* A second copy sees the slowest edge that A's max_transition allows, 96.6 ps from 20% to 80%.
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 200p 0 283.3p {vdd} 2.2n {vdd} 2.2833n 0)
VSLOW aslow 0 PWL(0 0 200p 0 361p {vdd} 2.2n {vdd} 2.361n 0)

* DEVICES UNDER TEST
* Z carries 20 fF, about the CK pins of four latches and their wire.
XDUT a z vdd 0 sbd_mdelay4_1
CZ z 0 20f
XSLOW aslow zslow vdd 0 sbd_mdelay4_1
CSLOW zslow 0 20f

.tran 1p 3.5n

* EDGES
.meas tran trigger_s TRIG v(a) VAL={vdd/2} RISE=1 TARG v(z) VAL={vdd/2} RISE=1
.meas tran reset_s TRIG v(a) VAL={vdd/2} FALL=1 TARG v(z) VAL={vdd/2} FALL=1
.meas tran stage_s TRIG v(xdut.n2) VAL={vdd/2} RISE=1 TARG v(xdut.n3) VAL={vdd/2} RISE=1
.meas tran slow_reset_s TRIG v(aslow) VAL={vdd/2} FALL=1 TARG v(zslow) VAL={vdd/2} FALL=1
.meas tran slow_stage_s TRIG v(xslow.n2) VAL={vdd/2} RISE=1 TARG v(xslow.n3) VAL={vdd/2} RISE=1

* FIGURES
.meas tran trigger_ps PARAM='trigger_s*1e12'
.meas tran reset_ps PARAM='reset_s*1e12'
.meas tran stage_ps PARAM='stage_s*1e12'
.meas tran reset_ratio PARAM='reset_s/stage_s'
.meas tran slow_reset_ps PARAM='slow_reset_s*1e12'
.meas tran slow_reset_ratio PARAM='slow_reset_s/slow_stage_s'

.end
