behavioural model off against its divider, regulating into 1 kohm and in dropout into 60 ohm
.include parameters.spice
.temp 27

venable_low en_low 0 0
venable_high en_high 0 1.2
vsupply vin 0 3.3
vreference vref 0 0.5

* EN low, 1 V through 100 kohm
vdrive drive 0 1
rdrive drive vout_off 100k
noff vin vout_off 0 en_low vref weitrak_fitted

* EN high into 1 kohm
rload vout_on 0 1k
non vin vout_on 0 en_high vref weitrak_fitted

* a reference above what 1.5 V can give holds the gate at full pull-down, into 60 ohm
vsupply_low vin_low 0 1.5
vreference_high vref_high 0 2
rheavy vout_low 0 60
ndropout vin_low vout_low 0 en_high vref_high weitrak_fitted

.control
set numdgt=12
op
let off = v(vout_off)
let on = v(vout_on)
let dropout = v(vout_low)
print off
print on
print dropout
.endc
.end
