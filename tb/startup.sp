weitrak start-up from EN, late reference and ramping supply
.include $ROOT/spice/weitrak.spice
.param esr=0.1 rload=60
.param slow_supply=0
.param supply_start={vdd*(1-slow_supply)} supply_rise={1u+slow_supply*vdd/2e3}
.param enable_low=0.4 enable_high={1.1+slow_supply*(vdd-1.1)}
.param enable_delay=10u enable_rise={1u+slow_supply*vdd/2e3}
.param reference_delay=0 reference_low=0.5

* supply, either steady or ramping from zero
vsupply supply 0 pwl(0 {supply_start} 1u {supply_start} {1u+supply_rise} {vdd})
rsupply supply vin 0.05

* EN through its source resistance with a real edge
venable enable_source 0 pwl(0 {enable_low} {enable_delay} {enable_low} {enable_delay+enable_rise} {enable_high})
renable enable_source en 1k

vreference reference_source 0 pwl(0 {reference_low} {reference_delay+1u} {reference_low} {reference_delay+2u} 0.5)
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* resistive load, 60 ohm for 20 mA and 12 kohm for 0.1 mA
cout vout esr_node 1u
resr esr_node 0 {esr}
rload vout 0 {rload}

* the shut-down state before EN rises, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=0 v(xdut.xcore.en_off)={vdd*(1-slow_supply)} v(xdut.xcore.ready)=0
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)={vdd*(1-slow_supply)} v(xdut.xcore.ss)=0
.nodeset v(xdut.xcore.xenable.en_sense)={vdd*(1-slow_supply)} v(xdut.xcore.xenable.vin_ok)=0 v(xdut.xcore.xenable.vref_ok)=0
.nodeset v(xdut.xcore.xenable.vin_low)={vdd*(1-slow_supply)} v(xdut.xcore.xenable.vref_low)={vdd*(1-slow_supply)}
.nodeset v(xdut.xcore.xbias.ready_b)={vdd*(1-slow_supply)}
.nodeset v(xdut.xcore.gate)={vdd*(1-slow_supply)} v(xdut.xcore.xbias.nbias)=0 v(vout)=0 v(xdut.fb)=0
* the idle amplifier's nodes rest on leakage alone; without these guesses the drawn
* cell's operating point failed at slow_cold
.nodeset v(xdut.xcore.xamplifier.common_source)=0 v(xdut.xcore.xamplifier.cascode_bias)=0
.nodeset v(xdut.xcore.xamplifier.mirror)={vdd*(1-slow_supply)} v(xdut.xcore.xamplifier.drain_fb)=0
.nodeset v(xdut.xcore.xamplifier.drain_ref)=0 v(xdut.xcore.xamplifier.sink_out)=0 v(xdut.xcore.xamplifier.sink_mirror)=0

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en) i(vsupply)

* main: 20 mA
tran 0.05u 300u 0 0.2u
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
wrdata startup_main.dat vout iin en

* light load at both ends of the ESR range
alterparam rload=12k
alterparam esr=0.1
reset
tran 0.05u 300u 0 0.2u
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
wrdata startup_light_esr_low.dat vout iin en

alterparam esr=1.0
reset
tran 0.05u 300u 0 0.2u
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
wrdata startup_light_esr_high.dat vout iin en

* reference arrives 200 us after EN, 20 mA
alterparam rload=60
alterparam esr=0.1
alterparam reference_low=0
alterparam reference_delay=210u
reset
tran 0.05u 450u 0 0.2u
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
wrdata startup_late_vref.dat vout iin en

* EN tied to a supply that ramps from zero at 2 mV/us, 0.1 mA
alterparam rload=12k
alterparam reference_low=0.5
alterparam reference_delay=0
alterparam slow_supply=1
alterparam enable_low=0
alterparam enable_delay=1u
reset
* every node starts discharged with the supply at 0 V; steps stay at or under 100 ns,
* since 500 ns stalled Newton at the wake-up edges (typical, 1.5 V)
tran 0.1u 2m 0 0.1u uic
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
wrdata startup_vin_ramp.dat vout iin en
.endc
.end
