weitrak amplifier transconductance and gain into the pass gate network
.param gate_rest=0.9

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

* the wake-up cells and bias as in the regulator
xenable vin en vref ready en_on en_off run run_b ibias_enable 0 weitrak_enable
xbias vin en_on en_off ready ibias_amp ibias_ss ibias_enable 0 weitrak_bias
xsoftstart vin ibias_ss en_on en_off run run_b pass_out ss 0 weitrak_softstart

* fb from a 1.2 V source through the divider itself, so it sees the divider's impedance
vdrive drive 0 dc 1.2 ac 1
xdivider drive fb 0 weitrak_divider
xamplifier vin vref ss fb ibias_amp en_on gate 0 weitrak_amplifier

* next stage on the gate, the pass output held at 1.2 V
xzero vin gate 0 weitrak_zero
xpass vin gate run pass_out 0 weitrak_pass
vpass_out pass_out 0 1.2

* gate held through an ammeter at a mid-load level below VIN;
* chold grounds the hold node for the transconductance run and is opened for the gain run,
* where lhold keeps the DC level but leaves the gate free at 1 Hz
vammeter gate hold 0
lhold hold hold_source 1e9
vhold hold_source 0 {vdd-gate_rest}
chold hold 0 1

* the enabled, running state, so the operating point needs no stepping through the latches
.nodeset v(en_on)={vdd} v(en_off)=0 v(ready)={vdd} v(run)={vdd} v(run_b)=0 v(ss)=0.85
.nodeset v(xenable.en_sense)=0 v(xenable.vin_ok)={vdd} v(xenable.vref_ok)={vdd}
.nodeset v(xenable.vin_low)=0 v(xenable.vref_low)=0 v(xbias.ready_b)=0
.nodeset v(ibias_enable)={vdd-0.85} v(ibias_amp)={vdd-0.9} v(ibias_ss)={vdd-0.85}
.nodeset v(xamplifier.common_source)=0.9 v(xamplifier.mirror)={vdd-0.85}

.control
save v(fb) v(gate) i(vammeter) v(ss) v(run)
op
let ss_v = v(ss)
let run_v = v(run)
echo "ss_v = $&ss_v"
echo "run_v = $&run_v"

ac lin 1 1 1
let gm_us = 1e6*real(i(vammeter))/real(v(fb))
echo "gm_us = $&gm_us"

alter chold 1e-15
ac lin 1 1 1
let gain_db = db(v(gate)/v(fb))
echo "gain_db = $&gain_db"
.endc
.end
