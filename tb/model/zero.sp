weitrak tracking zero against load: Rz, Mz's gate drive, and the gate network's fast and slow paths
.include signoff.spice
.csparam vin_level={vdd}

vsupply vin 0 {vdd}
vrun run_source 0 {vdd}
rrun run_source run 10k
vgate gate 0 {vdd-0.8}
voutput vout 0 1.2

* the zero as it sits on the pass gate
xzero vin gate 0 weitrak_zero
xpass vin gate run vout 0 weitrak_pass

* ac probes into the zero node and Mz's gate, no dc
izero 0 xzero.zero dc 0 ac 0
izero_gate 0 xzero.zero_gate dc 0 ac 0

.control
save v(gate) i(voutput) i(vgate) v(xzero.zero) v(xzero.zero_gate)
set wr_singlescale
set wr_vecnames

* static drive of Mz along the load
dc vgate 0 $&vin_level 2m
let pass_current = i(voutput)
let zero_vsg = vin_level - v(xzero.zero_gate)
let pass_vsg = vin_level - v(gate)
wrdata zero_static.dat pass_vsg pass_current zero_vsg
meas dc gate_1 find v(gate) when pass_current=1e-4
meas dc gate_2 find v(gate) when pass_current=3e-4
meas dc gate_3 find v(gate) when pass_current=1e-3
meas dc gate_4 find v(gate) when pass_current=3e-3
meas dc gate_5 find v(gate) when pass_current=1e-2
meas dc gate_6 find v(gate) when pass_current=2e-2
set levels = ( $&gate_1 $&gate_2 $&gate_3 $&gate_4 $&gate_5 $&gate_6 )

* at each load: the zero node's admittance (Rz, Cc), Mz's gate admittance (Rb, its capacitance),
* and Mz's gate against the pass gate at 10 Hz and 1 MHz (the sensed and the coupled share)
foreach level $levels
  alter vgate dc = $level
  alter vgate acmag = 0
  alter izero acmag = 1
  ac lin 1 100 100
  let admittance = 1 / v(xzero.zero)
  let rz = 1 / real(admittance)
  let cc = imag(admittance) / (2*pi*100)
  set zero_value = "$&rz $&cc"
  alter izero acmag = 0
  alter izero_gate acmag = 1
  ac lin 1 1k 1k
  let admittance = 1 / v(xzero.zero_gate)
  let rb = 1 / real(admittance)
  let cb = imag(admittance) / (2*pi*1k)
  set bias_value = "$&rb $&cb"
  alter izero_gate acmag = 0
  alter vgate acmag = 1
  ac dec 5 10 1meg
  let follow = real(v(xzero.zero_gate))
  let sensed = follow[0]
  let coupled = follow[length(follow)-1]
  set follow_value = "$&sensed $&coupled"
  op
  let pass_current = i(voutput)
  let zero_vsg = vin_level - v(xzero.zero_gate)
  echo "zero_point = $&pass_current $&zero_vsg $zero_value $bias_value $follow_value"
end
.endc
.end
