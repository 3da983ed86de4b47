weitrak ground current at light load
.include $ROOT/spice/weitrak.spice
.param iload=1e-4 esr=0.1

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

* ngspice joins every node named gnd to node 0, so the GND pin has no ammeter of its own
* and the ground current is the input current less the load current
xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 {esr}
vload_meter vout load_node 0
iload load_node 0 {iload}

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
save v(vout) i(vsupply) i(vload_meter)
op
let vout_op = v(vout)
set vout_op = "$&vout_op"

* idle currents are read from a transient started at the operating point
tran 0.2u 100u
meas tran iin avg i(vsupply) from=50u to=100u
meas tran iout avg i(vload_meter) from=50u to=100u
meas tran vout_end avg v(vout) from=90u to=100u
let iin_ua = -1e6*iin
let ignd_ua = iin_ua - 1e6*iout
let op_drift_mv = 1000*abs(vout_end - $vout_op)
echo "ignd_ua = $&ignd_ua"
echo "iin_ua = $&iin_ua"
echo "op_drift_mv = $&op_drift_mv"
.endc
.end
