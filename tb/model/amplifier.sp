weitrak amplifier into the pass gate network: transconductance, output resistance, slew currents and swing
.include signoff.spice
.csparam vin_level={vdd}

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

* wake-up cells and bias as in the regulator
xenable vin en vref ready en_on en_off run run_b ibias_enable 0 weitrak_enable
xbias vin en_on en_off ready ibias_amp ibias_ss ibias_enable 0 weitrak_bias
xsoftstart vin ibias_ss en_on en_off run run_b pass_out ss 0 weitrak_softstart

* fb from a 1.2 V source through the divider itself; vstep adds the transient's overdrive,
* so that the wake-up latches keep the state of the operating point, which a fresh op at
* full overdrive does not always find
vdrive drive_base 0 dc 1.2 ac 0
vstep drive drive_base pwl(0 0 10u 0 11u 0.6 60u 0.6 61u 0 110u 0 111u -0.6 160u -0.6)
xdivider drive fb 0 weitrak_divider
xamplifier vin vref ss fb ibias_amp en_on gate 0 weitrak_amplifier

* next stage on the gate, the pass output held at 1.2 V
xzero vin gate 0 weitrak_zero
xpass vin gate run pass_out 0 weitrak_pass
vpass_out pass_out 0 1.2

* gate held through an ammeter; rhold is opened to leave the gate free
vammeter gate hold 0
rhold hold hold_source 1m
vhold hold_source 0 dc {vdd-0.8} ac 0

.nodeset v(en_on)={vdd} v(en_off)=0 v(ready)={vdd} v(run)={vdd} v(run_b)=0 v(ss)=0.85
.nodeset v(xenable.en_sense)=0 v(xenable.vin_ok)={vdd} v(xenable.vref_ok)={vdd}
.nodeset v(xenable.vin_low)=0 v(xenable.vref_low)=0 v(xbias.ready_b)=0
.nodeset v(ibias_enable)={vdd-0.85} v(ibias_amp)={vdd-0.9} v(ibias_ss)={vdd-0.85}
.nodeset v(xamplifier.common_source)=0.9 v(xamplifier.mirror)={vdd-0.85}

.control
save v(drive) v(fb) v(gate) v(vref) v(ss) v(run) i(vammeter) i(vpass_out) i(vdrive)

* gate levels of 1 mA and 20 mA
dc vhold 0 $&vin_level 5m
let pass_current = i(vpass_out)
meas dc gate_light find v(gate) when pass_current=1e-3
meas dc gate_heavy find v(gate) when pass_current=2e-2
set levels = ( $&gate_light $&gate_heavy )
set light_level = "$&gate_light"

* divider ratio and resistance, state of the wake-up path
op
let ratio = v(fb) / v(drive)
let divider_resistance = v(drive) / -i(vdrive)
echo "divider = $&ratio $&divider_resistance"
echo "state = $&v(run) $&v(ss) $&v(vref)"

foreach level $levels
* drive level where the amplifier gives no current into the held gate
  alter vhold dc = $level
  dc vdrive 1.1 1.3 0.1m
  meas dc balance find v(drive) when i(vammeter)=0
  set balance_value = "$&balance"

* transconductance at 1 Hz and 1 MHz, then the output admittance at 1 Hz
  alter vdrive dc = $balance_value
  alter vdrive acmag = 1
  ac lin 1 1 1
  let gm = real(i(vammeter) / v(fb))
  set gm_value = "$&gm"
  ac lin 1 1meg 1meg
  let gm_high = i(vammeter) / v(fb)
  let gm_high_real = real(gm_high)
  let gm_high_imag = imag(gm_high)
  set gm_high_value = "$&gm_high_real $&gm_high_imag"
  alter vdrive acmag = 0
  alter vhold acmag = 1
  ac lin 1 1 1
  let output_conductance = real(-i(vammeter))
  set output_value = "$&output_conductance"
  alter vhold acmag = 0

* largest currents into and out of the held gate, fb 0.25 V above and then below balance
  tran 0.1u 160u
  meas tran pull_up find i(vammeter) at=55u
  meas tran pull_down find i(vammeter) at=155u
  let source = -pull_down
  set sink_value = "$&pull_up"
  set source_value = "$&source"
  echo "amplifier_point = $level $balance_value $gm_value $gm_high_value $output_value $sink_value $source_value"
end

* swing of the gate, left free behind 1 Mohm, at both overdrives
alter vhold dc = $light_level
alter rhold = 1meg
tran 0.1u 160u
meas tran swing_high find v(gate) at=55u
meas tran swing_low find v(gate) at=155u
echo "gate_high = $&swing_high"
echo "gate_low = $&swing_low"
.endc
.end
