weitrak EN glitch while regulating
.include $ROOT/spice/weitrak.spice
.param iload=2e-2

vsupply supply 0 {vdd}
rsupply supply vin 0.05

* EN through its source resistance, to ground for 300 ns from 5 us, 20 ns edges
venable enable_source 0 pwl(0 1.1 5u 1.1 5.02u 0 5.3u 0 5.32u 1.1)
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 {1.2/iload}

* the enabled, running state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)={vdd} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={vdd}
.nodeset v(xdut.xcore.run)={vdd} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={vdd-0.75-18*iload}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={vdd} v(xdut.xcore.xenable.vref_ok)={vdd}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.xenable.ready_late)={vdd} v(xdut.xcore.xsoftstart.track)=0
.nodeset v(xdut.xcore.ibias_enable)={vdd-0.85} v(xdut.xcore.ibias_amp)={vdd-0.9}
.nodeset v(xdut.xcore.ibias_ss)={vdd-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={vdd-0.85}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5
* the reference handed over to VREF after the ramp; the comparator's diode guess is needed, since
* Newton stalled without it and the fallback left the regulator at its start
.nodeset v(xdut.xcore.reference)=0.5 v(xdut.xcore.xsoftstart.select_reference)={vdd} v(xdut.xcore.xsoftstart.select_ss)=0
.nodeset v(xdut.xcore.xsoftstart.below)=0 v(xdut.xcore.xsoftstart.compare_drain_ss)=0.65
* VIN-valid's divider tap, clamped near 1.1 V at high VIN; Newton stalled without it
.nodeset v(xdut.xcore.xenable.vin_tap)={min(0.387*vdd,1.1)}
* nodes between series switches, held only by leakage at the operating point; Newton stalled without them
.nodeset v(xdut.xcore.xsoftstart.ramp_source)={vdd} v(xdut.xcore.xsoftstart.ramp_enabled)={vdd} v(xdut.xcore.xsoftstart.ramp)=0.85
.nodeset v(xdut.xcore.xsoftstart.track_b)={vdd} v(xdut.xcore.xsoftstart.track)=0 v(xdut.xcore.xsoftstart.track_pull)={vdd}
.nodeset v(xdut.xcore.xsoftstart.track_stack)=0 v(xdut.xcore.xsoftstart.track_foot)=1.2 v(xdut.xcore.xpass.sense_foot)={vdd}
.nodeset v(xdut.xcore.xzero.sense)=0.65

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's
* fallback simulates 400 us of power-up, so the transient starts from the regulating state
optran 1 1 1 100n 400u 0
save v(vout) v(vin) v(xdut.xcore.run)

* the output drops, if at all, within a few microseconds of a lost run, so 15 us after the glitch
* hold its lowest point
tran 0.02u 20u 0 0.1u
meas tran vout_before avg v(vout) from=4u to=5u
meas tran glitch_vout_low_v min v(vout) from=5u to=20u
meas tran glitch_vout_high_v max v(vout) from=5u to=20u
let run_share = v(xdut.xcore.run)/v(vin)
meas tran run_low min run_share from=5u to=20u
let glitch_run_low_pct = 100*run_low
echo "glitch_run_low_pct = $&glitch_run_low_pct"
.endc
.end
