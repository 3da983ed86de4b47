weitrak tracking zero, Rz at both ends of the input range
.include $ROOT/spice/weitrak.spice
.param iload=1e-3 supply=1.5

vsupply supply 0 {supply}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 {1.2/iload}

* ac current into node zero; at 100 Hz Cc's 16 Mohm leaves Rf || Mz alone
iprobe 0 xdut.xcore.xzero.zero dc 0 ac 1

* the enabled, running state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)={supply} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={supply}
.nodeset v(xdut.xcore.run)={supply} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={supply-0.75-18*iload}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={supply} v(xdut.xcore.xenable.vref_ok)={supply}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.ibias_enable)={supply-0.85} v(xdut.xcore.ibias_amp)={supply-0.9}
.nodeset v(xdut.xcore.ibias_ss)={supply-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={supply-0.85}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5
* the reference handed over to VREF after the ramp; the comparator's diode guess is needed, since
* Newton stalled without it and the fallback left the regulator at its start
.nodeset v(xdut.xcore.reference)=0.5 v(xdut.xcore.xsoftstart.select_reference)={supply} v(xdut.xcore.xsoftstart.select_ss)=0
.nodeset v(xdut.xcore.xsoftstart.below)=0 v(xdut.xcore.xsoftstart.compare_drain_ss)=0.65
* VIN-valid's divider tap, clamped near 1.1 V at high VIN; Newton stalled without it
.nodeset v(xdut.xcore.xenable.vin_tap)={min(0.387*supply,1.1)}
* nodes between series switches, held only by leakage at the operating point; Newton stalled without them
.nodeset v(xdut.xcore.xsoftstart.ramp_source)={supply} v(xdut.xcore.xsoftstart.ramp_enabled)={supply} v(xdut.xcore.xsoftstart.ramp)=0.85
.nodeset v(xdut.xcore.xsoftstart.track_b)={supply} v(xdut.xcore.xsoftstart.track)=0 v(xdut.xcore.xsoftstart.track_pull)={supply}
.nodeset v(xdut.xcore.xsoftstart.track_stack)=0 v(xdut.xcore.xsoftstart.track_foot)=1.2 v(xdut.xcore.xpass.sense_foot)={supply}
.nodeset v(xdut.xcore.xzero.sense)=0.65

.control
optran 1 1 1 100n 400u 0
save v(vout) v(vin) v(xdut.xcore.xzero.zero) v(xdut.xcore.xzero.chain_gate)

* VIN 1.5 V
alterparam supply=1.5
reset
op
let vout_low_supply = v(vout)
let vsg_low = v(vin) - v(xdut.xcore.xzero.chain_gate)
set vout_low_supply = "$&vout_low_supply"
set vsg_low = "$&vsg_low"
ac lin 1 100 100
let rz_low = mag(v(xdut.xcore.xzero.zero))
set rz_low = "$&rz_low"

* VIN 3.6 V
alterparam supply=3.6
reset
op
let vout_high_supply = v(vout)
let vsg_high = v(vin) - v(xdut.xcore.xzero.chain_gate)
set vout_high_supply = "$&vout_high_supply"
set vsg_high = "$&vsg_high"
ac lin 1 100 100
let rz_high = mag(v(xdut.xcore.xzero.zero))

let zero_resistance_low_kohm = $rz_low/1000
let zero_resistance_high_kohm = rz_high/1000
let zero_supply_change_pct = 100*abs(rz_high/$rz_low - 1)
let chain_supply_shift_mv = 1000*($vsg_high - $vsg_low)
echo "vout_low_supply_v = $vout_low_supply"
echo "vout_high_supply_v = $vout_high_supply"
echo "zero_resistance_low_kohm = $&zero_resistance_low_kohm"
echo "zero_resistance_high_kohm = $&zero_resistance_high_kohm"
echo "zero_supply_change_pct = $&zero_supply_change_pct"
echo "chain_supply_shift_mv = $&chain_supply_shift_mv"
.endc
.end
