weitrak output short and its release
.include $ROOT/spice/weitrak.spice
.param rload=60 short_start=20u short_time=50u

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout_pin 0 en vref weitrak
vout_meter vout_pin vout 0

* resistive load, 60 ohm for 20 mA and 12 kohm for 0.1 mA
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 {rload}

* The short is a 0.1 ohm switch outside the regulator, closed for short_time with 100 ns edges.
vshort_control short_control 0 pwl(0 0 {short_start} 0 {short_start+0.1u} 1 {short_start+short_time} 1 {short_start+short_time+0.1u} 0)
sshort vout 0 short_control 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9

* the enabled, running state, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)={vdd} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={vdd}
.nodeset v(xdut.xcore.run)={vdd} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={vdd-0.75-18*1.2/rload}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={vdd} v(xdut.xcore.xenable.vref_ok)={vdd}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.xenable.ready_late)={vdd} v(xdut.xcore.xsoftstart.track)=0
.nodeset v(xdut.xcore.ibias_enable)={vdd-0.85} v(xdut.xcore.ibias_amp)={vdd-0.9}
.nodeset v(xdut.xcore.ibias_ss)={vdd-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={vdd-0.85}
.nodeset v(xdut.xcore.limiting)=0 v(xdut.xcore.xlimit.limit_sense)=0 v(xdut.xcore.xlimit.excess)={vdd}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5
* the reference handed over to VREF after the ramp; the comparator's diode guess is needed, since
* Newton stalled without it and the fallback left the regulator at its start
.nodeset v(xdut.xcore.reference)=0.5 v(xdut.xcore.xsoftstart.select_reference)={vdd} v(xdut.xcore.xsoftstart.select_ss)=0
.nodeset v(xdut.xcore.xsoftstart.below)=0 v(xdut.xcore.xsoftstart.compare_drain_ss)=0.65
* VIN-valid's divider tap, clamped near 1.1 V at high VIN; Newton stalled without it
.nodeset v(xdut.xcore.xenable.vin_tap)={min(0.387*vdd,1.1)}
* nodes between series switches, held only by leakage at the operating point; Newton stalled without them
.nodeset v(xdut.xcore.xsoftstart.ramp_source)={vdd} v(xdut.xcore.xsoftstart.ramp_enabled)={vdd} v(xdut.xcore.xsoftstart.ramp)=0.85
.nodeset v(xdut.xcore.xsoftstart.track_b)={vdd} v(xdut.xcore.xsoftstart.track)=0 v(xdut.xcore.xsoftstart.track_pull)={vdd}
.nodeset v(xdut.xcore.xsoftstart.track_stack)=0 v(xdut.xcore.xsoftstart.track_foot)=1.2 v(xdut.xcore.xpass.sense_foot)={vdd}
.nodeset v(xdut.xcore.xzero.sense)=0.65

.control
* where Newton, gmin stepping and source stepping all fail, the fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner
optran 1 1 1 100n 400u 0
* terminals of every lv device, for the largest voltage across one
set lv_nodes = ( v(vref) v(xdut.fb) v(xdut.xcore.reference) v(xdut.xcore.ss)
+ v(xdut.xcore.xamplifier.common_source) v(xdut.xcore.xamplifier.drain_fb) v(xdut.xcore.xamplifier.drain_ref) v(xdut.xcore.xamplifier.sink_mirror)
+ v(xdut.xcore.xamplifier.sink_out) v(xdut.xcore.xbias.cascode_foot) v(xdut.xcore.xbias.cascode_gate) v(xdut.xcore.xenable.vref_threshold)
+ v(xdut.xcore.xsoftstart.compare_source) v(xdut.xcore.xsoftstart.compare_drain_ss) v(xdut.xcore.xsoftstart.compare_output)
+ v(xdut.xcore.xenable.vin_mirror) v(xdut.xcore.xenable.vin_tap) v(xdut.xcore.xenable.vin_common) v(xdut.xcore.xenable.vin_compare) )
set wr_singlescale
set wr_vecnames

* 20 mA and 0.1 mA, each shorted for 50 us and then released for 200 us
foreach load 60 12k
  alterparam rload=$load
  reset
  * The save list follows the reset, which drops it. Every pmos of the limit that connects to VIN
  * is saved, and their sum is the limit's own supply current.
  save v(vout) i(vsupply) i(vout_meter) v(vin) v(xdut.xcore.limiting) $lv_nodes
  save @n.xdut.xcore.xlimit.xmsense.nsg13_hv_pmos[ids] @n.xdut.xcore.xlimit.xpref.nsg13_hv_pmos[ids]
  save @n.xdut.xcore.xlimit.xpexcess_diode.nsg13_hv_pmos[ids] @n.xdut.xcore.xlimit.xppull.nsg13_hv_pmos[ids]
  save @n.xdut.xcore.xlimit.xpdetect.nsg13_hv_pmos[ids] @n.xdut.xcore.xlimit.xpflag_invert.nsg13_hv_pmos[ids]
  save @n.xdut.xcore.xlimit.xpflag_out.nsg13_hv_pmos[ids] @n.xdut.xcore.xlimit.xpoff_excess.nsg13_hv_pmos[ids]
  tran 0.05u 270u 0 0.1u
  wrdata devices_{$load}.dat $lv_nodes

  let iout = i(vout_meter)
  let iin = -i(vsupply)
  let limit_share = v(xdut.xcore.limiting)/v(vin)

  meas tran vout_before avg v(vout) from=15u to=20u
  echo "vout_before_short_v = $&vout_before"

  * the limit's own current before the short, from the transient after the operating point
  let limit_current = @n.xdut.xcore.xlimit.xmsense.nsg13_hv_pmos[ids] + @n.xdut.xcore.xlimit.xpref.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xpexcess_diode.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xppull.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xpdetect.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xpflag_invert.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xpflag_out.nsg13_hv_pmos[ids]
  let limit_current = limit_current + @n.xdut.xcore.xlimit.xpoff_excess.nsg13_hv_pmos[ids]
  meas tran limit_idle avg limit_current from=10u to=20u
  meas tran flag_idle max limit_share from=10u to=20u
  if $load = 12k
    let limit_idle_ua = 1e6*limit_idle
    echo "limit_idle_ua = $&limit_idle_ua"
  end

  * short-circuit current at the end of the short, and its settling from 10 us in
  meas tran short_mean avg iout from=50u to=70u
  meas tran short_low min iout from=30u to=70u
  meas tran short_high max iout from=30u to=70u
  meas tran short_ripple pp iout from=50u to=70u
  meas tran flag_short max limit_share from=20u to=70u
  let short_current_ma = 1000*short_mean
  echo "short_current_ma = $&short_current_ma"
  if $load = 60
    let settle_low_ma = 1000*short_low
    let settle_high_ma = 1000*short_high
    let ripple_pct = 100*short_ripple/short_mean
    echo "settle_ma = $&settle_low_ma"
    echo "settle_ma = $&settle_high_ma"
    echo "ripple_pct = $&ripple_pct"
  end
  echo "limiting_idle_share = $&flag_idle"
  echo "limiting_short_share = $&flag_short"

  * release: VOUT from the removal on, input current from 10 us after it
  meas tran release_vout max v(vout) from=70u to=270u
  meas tran release_iin max iin from=80u to=270u
  meas tran release_settled avg v(vout) from=260u to=270u
  let release_vout_peak_v = release_vout
  let release_iin_peak_ma = 1000*release_iin
  echo "release_vout_peak_v = $&release_vout_peak_v"
  echo "release_iin_peak_ma = $&release_iin_peak_ma"
  echo "release_vout_settled_v = $&release_settled"
end
.endc
.end
