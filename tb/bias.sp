weitrak bias start-up after EN
.include $ROOT/spice/weitrak.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.05

* EN steps between the promised low and high levels
venable enable_source 0 pwl(0 0.4 10u 0.4 11u 1.1)
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

* the regulator's own blocks, with an ammeter in the amplifier's bias line
xenable vin en vref ready en_on en_off run run_b ibias_enable 0 weitrak_enable
xbias vin en_on en_off ready bias_meter ibias_ss ibias_enable 0 weitrak_bias
vmeter ibias_amp bias_meter 0
xsoftstart vin ibias_ss en_on en_off run run_b vout ss 0 weitrak_softstart
xamplifier vin vref ss fb ibias_amp en_on gate 0 weitrak_amplifier
xzero vin gate 0 weitrak_zero
xpass vin gate run vout 0 weitrak_pass
xdivider vout fb 0 weitrak_divider

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 60

* the shut-down state before EN rises, so the operating point needs no stepping through the latches
.nodeset v(en_on)=0 v(en_off)={vdd} v(ready)=0 v(run)=0 v(run_b)={vdd} v(ss)=0 v(gate)={vdd}
.nodeset v(xenable.en_sense)={vdd} v(xenable.vin_ok)=0 v(xenable.vref_ok)=0
.nodeset v(xenable.vin_low)={vdd} v(xenable.vref_low)={vdd}
.nodeset v(xbias.ready_b)={vdd} v(xbias.nbias)=0 v(vout)=0 v(fb)=0

.control
save i(vmeter) v(en) v(ready) v(run) v(vin) v(xbias.degenerate) v(xbias.start_drive) v(xbias.nbias)
tran 0.02u 80u 0 0.1u
let ibias = i(vmeter)
meas tran ibias_final avg ibias from=70u to=80u
meas tran enable_time when v(en)=0.75 rise=1
let target = 0.9*ibias_final
meas tran bias_time when ibias=$&target rise=last
let start_us = 1e6*(bias_time - enable_time)
let ibias_ua = 1e6*ibias_final
echo "start_us = $&start_us"

* the core current when ready rises, against its final value, read as the drop across Rcore
let ready_share = v(ready)/v(vin)
meas tran ready_time when ready_share=0.5 rise=1
meas tran core_ready find v(xbias.degenerate) at=ready_time
meas tran core_final avg v(xbias.degenerate) from=70u to=80u
meas tran ibias_ready find ibias at=ready_time
let ready_fraction = core_ready/core_final
let ready_amplifier_fraction = ibias_ready/ibias_final
echo "ready_amplifier_fraction = $&ready_amplifier_fraction"
echo "ready_fraction = $&ready_fraction"
echo "ibias_ua = $&ibias_ua"

* the injector's follower must be off once the core runs
meas tran start_drive_v avg v(xbias.start_drive) from=70u to=80u
meas tran nbias_v avg v(xbias.nbias) from=70u to=80u
let start_margin_v = nbias_v - start_drive_v
echo "start_margin_v = $&start_margin_v"
.endc
.end
