weitrak pass device, current against gate drive and headroom, small-signal at four loads
.include signoff.spice
.csparam vin_level={vdd}

vsupply vin 0 {vdd}
vrun run_source 0 {vdd}
rrun run_source run 10k
vgate gate 0 {vdd-0.8}
voutput vout 0 1.2

xpass vin gate run vout 0 weitrak_pass

* a second copy for the line sweeps: VIN swept under a gate held at a fixed source-gate voltage
vline vin_line 0 {vdd}
rrun_line vin_line run_line 10k
vsg_line vin_line gate_line 0.8
voutput_line vout_line 0 1.2
xpass_line vin_line gate_line run_line vout_line 0 weitrak_pass

.control
save v(gate) v(vout) i(voutput) i(vgate) v(vin_line) i(voutput_line)
set wr_singlescale
set wr_vecnames

* saturation sweep at the regulated output
dc vgate 0 $&vin_level 2m
let pass_current = i(voutput)
let source_gate = vin_level - v(gate)
wrdata pass_gate.dat source_gate pass_current
meas dc gate_1 find v(gate) when pass_current=1e-4
meas dc gate_2 find v(gate) when pass_current=1e-3
meas dc gate_3 find v(gate) when pass_current=5e-3
meas dc gate_4 find v(gate) when pass_current=2e-2
set levels = ( $&gate_1 $&gate_2 $&gate_3 $&gate_4 )
let light = vin_level - gate_2
let heavy = vin_level - gate_4
set light_vsg = "$&light"
set heavy_vsg = "$&heavy"

* line sweeps at the 1 mA and 20 mA source-gate voltages, as a VIN step leaves them
alter vsg_line dc = $light_vsg
dc vline 1.4 3.7 10m
let pass_current = i(voutput_line)
let source_drain = v(vin_line) - 1.2
let source_gate = source_drain * 0 + $light_vsg
wrdata pass_line_light.dat source_drain source_gate pass_current
alter vsg_line dc = $heavy_vsg
dc vline 1.4 3.7 10m
let pass_current = i(voutput_line)
let source_drain = v(vin_line) - 1.2
let source_gate = source_drain * 0 + $heavy_vsg
wrdata pass_line_heavy.dat source_drain source_gate pass_current

* headroom sweep with the gate at ground, the amplifier's lowest reach
alter vgate dc = 0
let low_headroom = vin_level - 0.4
dc voutput $&low_headroom $&vin_level 2m
let pass_current = i(voutput)
let source_drain = vin_level - v(vout)
wrdata pass_drain.dat source_drain pass_current

* small signal at each load point: gm and gate capacitance from the gate, gds and Cgd from the output
foreach level $levels
  alter vgate dc = $level
  alter vgate acmag = 1
  alter voutput acmag = 0
  ac dec 1 1k 100k
  let gm = -real(i(voutput)[0])
  let gate_capacitance = -imag(i(vgate)[2]) / (2*pi*100k)
  set gm_value = "$&gm"
  set gate_capacitance_value = "$&gate_capacitance"
  alter vgate acmag = 0
  alter voutput acmag = 1
  ac dec 1 1k 100k
  let gds = -real(i(voutput)[0])
  let drain_capacitance = imag(i(vgate)[2]) / (2*pi*100k)
  echo "pass_point = $level $gm_value $&gds $gate_capacitance_value $&drain_capacitance"
end
.endc
.end
