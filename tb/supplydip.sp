weitrak VIN dip to 1.35 V while regulating at 1.5 V and 20 mA
.include $ROOT/spice/weitrak.spice
.param reference=0.5

* VIN from 1.5 V to 1.35 V with 1 us edges, low for 1 us, back at 1.5 V at 8 us
vsupply supply 0 pwl(0 1.5 5u 1.5 6u 1.35 7u 1.35 8u 1.5)
rsupply supply vin 0.05

venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 {reference}
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 60

* the enabled, running state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=1.5 v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)=1.5
.nodeset v(xdut.xcore.run)=1.5 v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)=0.39
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)=1.5 v(xdut.xcore.xenable.vref_ok)=1.5
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.xenable.ready_late)=1.5 v(xdut.xcore.xsoftstart.track)=0
.nodeset v(xdut.xcore.ibias_enable)=0.65 v(xdut.xcore.ibias_amp)=0.6
.nodeset v(xdut.xcore.ibias_ss)=0.65
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)=0.65
.nodeset v(vout)={2.4*reference} v(xdut.fb)={reference}
* the reference handed over to VREF after the ramp; the comparator's diode guess is needed, since
* Newton stalled without it and the fallback left the regulator at its start
.nodeset v(xdut.xcore.reference)={reference} v(xdut.xcore.xsoftstart.select_reference)=1.5 v(xdut.xcore.xsoftstart.select_ss)=0
.nodeset v(xdut.xcore.xsoftstart.below)=0 v(xdut.xcore.xsoftstart.compare_drain_ss)=0.65
* VIN-valid's divider tap, clamped near 1.1 V at high VIN; Newton stalled without it
.nodeset v(xdut.xcore.xenable.vin_tap)=0.58
* nodes between series switches, held only by leakage at the operating point; Newton stalled without them
.nodeset v(xdut.xcore.xsoftstart.ramp_source)=1.5 v(xdut.xcore.xsoftstart.ramp_enabled)=1.5 v(xdut.xcore.xsoftstart.ramp)=0.85
.nodeset v(xdut.xcore.xsoftstart.track_b)=1.5 v(xdut.xcore.xsoftstart.track)=0 v(xdut.xcore.xsoftstart.track_pull)=1.5
.nodeset v(xdut.xcore.xsoftstart.track_stack)=0 v(xdut.xcore.xsoftstart.track_foot)=1.2 v(xdut.xcore.xpass.sense_foot)=1.5
.nodeset v(xdut.xcore.xzero.sense)=0.65

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's
* fallback simulates 400 us of power-up, so the transient starts from the regulating state
optran 1 1 1 100n 400u 0
save v(vout) v(vin) v(vref) v(xdut.xcore.run)
tran 0.02u 18.5u 0 0.1u
let run_share = v(xdut.xcore.run)/v(vin)
meas tran run_low min run_share from=5u to=18u
let dip_run_low_pct = 100*run_low
echo "dip_run_low_pct = $&dip_run_low_pct"

* 10 us after VIN is back at 1.5 V, against the output that this reference sets
meas tran vout_before avg v(vout) from=4u to=5u
meas tran dip_vout_low_v min v(vout) from=5u to=18u
meas tran vout_after find v(vout) at=18u
meas tran reference_level avg v(vref) from=0 to=5u
let dip_vout_error_pct = 100*(1 - vout_after/(2.4*reference_level))
echo "dip_vout_error_pct = $&dip_vout_error_pct"
.endc
.end
