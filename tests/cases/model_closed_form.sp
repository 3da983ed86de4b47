behavioural model off against its divider, then regulating into 1 kohm
.include parameters.spice
.temp 27

vsupply vin 0 3.3
vreference vref 0 0.5
venable en 0 0

* 1 V through 100 kohm while EN is low; the same resistor is the 1 kohm load once EN is high
vdrive drive 0 1
rdrive drive vout 100k

nregulator vin vout 0 en vref weitrak_fitted

.control
set numdgt=12
op
let off = v(vout)
print off

alter venable dc = 1.2
alter vdrive dc = 0
alter rdrive = 1k
op
let on = v(vout)
print on
.endc
.end
