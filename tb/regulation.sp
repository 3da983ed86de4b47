weitrak regulation from a held operating point
.include $ROOT/spice/weitrak.spice
.param iload=1e-4 esr=0.1

* supply, enable held high, reference through its source impedance
vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* off-chip capacitor and load
cout vout esr_node 1u
resr esr_node 0 {esr}
* a resistive load of iload at 1.2 V, as a test board has; an ideal sink would hold its
* current with the pass off and pull VOUT several volts below ground, a state no load reaches
rload vout 0 {1.2/iload}

* the enabled, running state, so the operating point needs no stepping through the latches;
* the PTAT core (nbias, pbias) is left free: a guess 50 mV off there stalls Newton at -40 C
.nodeset v(xdut.xcore.en_on)={vdd} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={vdd}
.nodeset v(xdut.xcore.run)={vdd} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={vdd-0.75-18*iload}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={vdd} v(xdut.xcore.xenable.vref_ok)={vdd}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.ibias_enable)={vdd-0.85} v(xdut.xcore.ibias_amp)={vdd-0.9}
.nodeset v(xdut.xcore.ibias_ss)={vdd-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={vdd-0.85}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner, so the regulating state is reached
optran 1 1 1 100n 400u 0
save v(vout) v(xdut.xcore.ss) v(xdut.xcore.xamplifier.common_source)
+ v(xdut.xcore.xamplifier.drain_fb) v(xdut.xcore.xamplifier.drain_ref)
let vout_op = 0
op
let vout_op = v(vout)
* Newton's path from these guesses decides, at a few points, between the regulating state and a stalled
* one; there the search is repeated from the same guesses with gmin stepping first, then source stepping
if abs(vout_op - 1.2) > 0.1
  option noopiter
  op
  let vout_op = v(vout)
end
if abs(vout_op - 1.2) > 0.1
  option gminsteps=0
  op
  let vout_op = v(vout)
end
let pair_vsd_fb = v(xdut.xcore.xamplifier.common_source) - v(xdut.xcore.xamplifier.drain_fb)
let pair_vsd_ref = v(xdut.xcore.xamplifier.common_source) - v(xdut.xcore.xamplifier.drain_ref)
let pair_vsd_v = vecmin(pair_vsd_fb)
if pair_vsd_ref < pair_vsd_v
  let pair_vsd_v = pair_vsd_ref
end
let ss_v = v(xdut.xcore.ss)
echo "pair_vsd_v = $&pair_vsd_v"
echo "ss_v = $&ss_v"
set vout_op = "$&vout_op"

* hold check: the operating point must stay put in a transient started from it
tran 0.2u 100u
meas tran vout_v avg v(vout) from=90u to=100u
meas tran vout_low min v(vout) from=1u to=100u
meas tran vout_high max v(vout) from=1u to=100u
let drift = abs(vout_high - $vout_op)
if abs(vout_low - $vout_op) > drift
  let drift = abs(vout_low - $vout_op)
end
let op_drift_mv = 1000*drift

echo "vout_v = $&vout_v"
echo "op_drift_mv = $&op_drift_mv"
.endc
.end
