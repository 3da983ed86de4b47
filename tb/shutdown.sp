weitrak shutdown current with EN held low
.include $ROOT/spice/weitrak.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.05

* EN held at the highest level that must count as low
venable enable_source 0 0.4
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* resistive load so VOUT rests at ground when off
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 12k

* the shut-down state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=0 v(xdut.xcore.en_off)={vdd} v(xdut.xcore.ready)=0
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)={vdd} v(xdut.xcore.ss)=0
.nodeset v(xdut.xcore.xenable.en_sense)={vdd} v(xdut.xcore.xenable.vin_ok)=0 v(xdut.xcore.xenable.vref_ok)=0
.nodeset v(xdut.xcore.xenable.vin_low)={vdd} v(xdut.xcore.xenable.vref_low)={vdd}
.nodeset v(xdut.xcore.xbias.ready_b)={vdd}
.nodeset v(xdut.xcore.gate)={vdd} v(xdut.xcore.xbias.nbias)=0 v(vout)=0 v(xdut.fb)=0

.control
save v(vout) i(vsupply)
op

* leakage settles slowly through the off-chip capacitor, so read it late
tran 1u 300u
meas tran iin avg i(vsupply) from=200u to=300u
meas tran vout_off max v(vout) from=200u to=300u
let iq_off_ua = -1e6*iin
echo "iq_off_ua = $&iq_off_ua"
echo "vout_off_v = $&vout_off"
.endc
.end
