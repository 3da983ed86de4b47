weitrak loop gain, Tian probe in the feedback wire
.include $ROOT/spice/weitrak.spice
.param iload=1e-3 esr=0.1

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

* loop broken between the divider tap and the amplifier input
xdut vin vout 0 en vref divider_tap amplifier_input weitrak_core
vprobe divider_tap amplifier_input dc 0 ac 0
iprobe 0 divider_tap dc 0 ac 0

cout vout esr_node 1u
resr esr_node 0 {esr}
* a resistive load, since a current sink lets Newton drive VOUT below ground at 33 mA
rload vout 0 {1.2/iload}

* the enabled, running state, so the operating point needs no stepping through the latches;
* the PTAT core (nbias, pbias) is left free: a guess 50 mV off there stalls Newton at -40 C
.nodeset v(xdut.en_on)={vdd} v(xdut.en_off)=0 v(xdut.ready)={vdd}
.nodeset v(xdut.run)={vdd} v(xdut.run_b)=0 v(xdut.ss)=0.85
.nodeset v(xdut.gate)={vdd-0.75-18*iload}
.nodeset v(xdut.xenable.en_sense)=0 v(xdut.xenable.vin_ok)={vdd} v(xdut.xenable.vref_ok)={vdd}
.nodeset v(xdut.xenable.vin_low)=0 v(xdut.xenable.vref_low)=0 v(xdut.xbias.ready_b)=0
.nodeset v(xdut.ibias_ss)={vdd-0.85}
.nodeset v(xdut.xamplifier.common_source)=0.9 v(xdut.xamplifier.mirror)={vdd-0.85}
.nodeset v(vout)=1.2 v(divider_tap)=0.5 v(amplifier_input)=0.5
.nodeset v(xdut.xsoftstart.track_b)={vdd} v(xdut.xsoftstart.track)=0 v(xdut.xsoftstart.track_top)=0
.nodeset v(xdut.xsoftstart.track_tap)=0 v(xdut.xsoftstart.ramp)=0.85

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner, so the regulating state is reached
optran 1 1 1 100n 400u 0
save v(divider_tap) i(vprobe) v(vout) v(vin) v(xdut.xzero.chain_gate)
+ v(xdut.gate) v(amplifier_input) v(xdut.xamplifier.sink_out)
let vout_op_v = 0
op
let vout_op_v = v(vout)
* Newton's path from these guesses decides, at a few points, between the regulating state and a stalled
* one; there the search is repeated from the same guesses with gmin stepping first, then source stepping
if abs(vout_op_v - 1.2) > 0.1
  option noopiter
  op
  let vout_op_v = v(vout)
end
if abs(vout_op_v - 1.2) > 0.1
  option gminsteps=0
  op
  let vout_op_v = v(vout)
end
let chain_vsg_v = v(vin) - v(xdut.xzero.chain_gate)
let sink_vd_v = v(xdut.xzero.chain_gate)
let cascode_vds_v = v(xdut.gate) - v(xdut.xamplifier.sink_out)
echo "vout_op_v = $&vout_op_v"
echo "chain_vsg_v = $&chain_vsg_v"
echo "sink_vd_v = $&sink_vd_v"
echo "cascode_vds_v = $&cascode_vds_v"
set vout_op = "$&vout_op_v"

* hold check: the small-signal runs are valid only where the operating point stays put
tran 0.2u 100u
meas tran vout_low min v(vout) from=1u to=100u
meas tran vout_high max v(vout) from=1u to=100u
let drift = abs(vout_high - $vout_op)
if abs(vout_low - $vout_op) > drift
  let drift = abs(vout_low - $vout_op)
end
let op_drift_mv = 1000*drift
echo "op_drift_mv = $&op_drift_mv"

* Tian: voltage injection, then current injection
alter vprobe acmag=1
ac dec 20 1 100Meg
let voltage_injection_node = v(divider_tap)
let voltage_injection_probe = i(vprobe)
set voltage_injection_plot = $curplot

* amplifier gain at 1 Hz, gate over its own input, with the pass and zero as its load
let amplifier_gain_db = db(v(xdut.gate)[0]/v(amplifier_input)[0])
echo "amplifier_gain_db = $&amplifier_gain_db"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100Meg
let current_injection_node = v(divider_tap)
let current_injection_probe = i(vprobe)
let voltage_injection_node = {$voltage_injection_plot}.voltage_injection_node
let voltage_injection_probe = {$voltage_injection_plot}.voltage_injection_probe
set wr_singlescale
set wr_vecnames
wrdata tian.dat voltage_injection_node voltage_injection_probe current_injection_node current_injection_probe
.endc
.end
