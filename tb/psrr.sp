weitrak supply rejection
.include $ROOT/spice/weitrak.spice
.param iload=1e-2 esr=0.1

vsupply supply 0 {vdd} ac 1
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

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
save v(vout) v(vin)
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"
set vout_op = "$&vout_op_v"

* hold check: the small-signal run is valid only where the operating point stays put
tran 0.2u 100u
meas tran vout_low min v(vout) from=1u to=100u
meas tran vout_high max v(vout) from=1u to=100u
let drift = abs(vout_high - $vout_op)
if abs(vout_low - $vout_op) > drift
  let drift = abs(vout_low - $vout_op)
end
let op_drift_mv = 1000*drift
echo "op_drift_mv = $&op_drift_mv"

ac dec 20 100 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
.endc
.end
