weitrak EN trip against VIN, and the VIN-valid and VREF-valid thresholds
.include $ROOT/spice/weitrak.spice
.param supply=1.5 supply_final=1.5 reference_start=0.5
.param enable_delay=10u enable_rise=240u enable_final=1.4

* EN ramps at 5 mV/us, VREF at 10 mV/us and VIN at 3.2 mV/us, so each trip is read quasi-statically;
* steps stay at or under 100 ns, since longer ones stalled Newton at the wake-up edges
vsupply supply 0 pwl(0 {supply} 20u {supply} 150u {supply_final})
rsupply supply vin 0.05
venable enable_source 0 pwl(0 0.2 {enable_delay} 0.2 {enable_delay+enable_rise} {enable_final})
renable enable_source en 1k
vreference reference_source 0 pwl(0 {reference_start} 20u {reference_start} 70u 0.5)
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 12k

* the shut-down state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=0 v(xdut.xcore.en_off)={supply} v(xdut.xcore.ready)=0
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)={supply} v(xdut.xcore.ss)=0
.nodeset v(xdut.xcore.xenable.en_sense)={supply} v(xdut.xcore.xenable.vin_ok)=0 v(xdut.xcore.xenable.vref_ok)=0
.nodeset v(xdut.xcore.xenable.vin_low)={supply} v(xdut.xcore.xenable.vref_low)={supply}
.nodeset v(xdut.xcore.xbias.ready_b)={supply}
.nodeset v(xdut.xcore.gate)={supply} v(xdut.xcore.xbias.nbias)=0 v(vout)=0 v(xdut.fb)=0

.control
save v(en) v(vin) v(vref) v(xdut.xcore.en_on) v(xdut.xcore.xenable.vin_ok) v(xdut.xcore.xenable.vref_ok)

* EN from 0.2 V to 1.4 V at VIN 1.5 V
alterparam supply=1.5
alterparam supply_final=1.5
reset
tran 0.1u 250u 0 0.1u
meas tran trip_time when v(xdut.xcore.en_on)=0.75 rise=1
meas tran en_trip_low_v find v(en) at=trip_time
set trip_low = "$&en_trip_low_v"

* the same at VIN 3.6 V
alterparam supply=3.6
alterparam supply_final=3.6
reset
tran 0.1u 250u 0 0.1u
meas tran trip_time when v(xdut.xcore.en_on)=1.8 rise=1
meas tran en_trip_high_v find v(en) at=trip_time
let en_trip_move_v = abs(en_trip_high_v - $trip_low)
echo "en_trip_move_v = $&en_trip_move_v"

* VIN from 1.2 V to 1.62 V with EN high, VIN-valid rising
alterparam supply=1.2
alterparam supply_final=1.62
alterparam enable_delay=2u
alterparam enable_rise=1u
alterparam enable_final=1.1
reset
tran 0.1u 150u 0 0.1u
meas tran valid_time when v(xdut.xcore.xenable.vin_ok)=0.7 rise=1
meas tran vin_valid_v find v(vin) at=valid_time

* VREF from 0 V to 0.5 V at 1.5 V with EN high, VREF-valid rising
alterparam supply=1.5
alterparam supply_final=1.5
alterparam reference_start=0
reset
tran 0.1u 80u 0 0.1u
meas tran valid_time when v(xdut.xcore.xenable.vref_ok)=0.75 rise=1
meas tran vref_valid_v find v(vref) at=valid_time
.endc
.end
