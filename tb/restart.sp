weitrak restart with the output still partly charged
.include $ROOT/spice/weitrak.spice
.param rload=60 off_time=10u

vsupply supply 0 {vdd}
rsupply supply vin 0.05

* EN through its source resistance, low for off_time from 10 us with 1 us edges
venable enable_source 0 pwl(0 1.1 10u 1.1 11u 0.4 {11u+off_time} 0.4 {12u+off_time} 1.1)
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* resistive load, 60 ohm for 20 mA and 12 kohm for 0.1 mA
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 {rload}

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
* where Newton, gmin stepping and source stepping all fail, ngspice's fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner, so the regulating state is reached
optran 1 1 1 100n 400u 0
* terminals of every lv device, for the largest voltage across one
set lv_nodes = ( v(vref) v(xdut.fb) v(xdut.xcore.reference) v(xdut.xcore.ss)
+ v(xdut.xcore.xamplifier.common_source) v(xdut.xcore.xamplifier.drain_fb) v(xdut.xcore.xamplifier.drain_ref) v(xdut.xcore.xamplifier.sink_mirror)
+ v(xdut.xcore.xamplifier.sink_out) v(xdut.xcore.xbias.cascode_foot) v(xdut.xcore.xbias.cascode_gate) v(xdut.xcore.xenable.vref_threshold)
+ v(xdut.xcore.xsoftstart.compare_source) v(xdut.xcore.xsoftstart.compare_drain_ss) v(xdut.xcore.xsoftstart.compare_output)
+ v(xdut.xcore.xenable.vin_mirror) v(xdut.xcore.xenable.vin_tap) v(xdut.xcore.xenable.vin_common) v(xdut.xcore.xenable.vin_compare) )
set wr_singlescale
set wr_vecnames
save v(vout) i(vsupply) v(en) v(vin) v(xdut.xcore.run) $lv_nodes
* turn-off delay from EN falling through 0.75 V to run falling, EN low for 20 us at 20 mA
alterparam off_time=20u
reset
tran 0.05u 40u 0 0.1u
wrdata devices_off_delay.dat $lv_nodes
let run_share = v(xdut.xcore.run)/v(vin)
meas tran enable_fall when v(en)=0.75 fall=1
meas tran run_fall when run_share=0.5 fall=1
let off_delay_us = 1e6*(run_fall - enable_fall)
echo "off_delay_us = $&off_delay_us"

set iin_worst = 0
set vout_worst = 0
set settled_worst = 2
set dip_worst = -1
set before_low = 2
set before_high = 0

* EN low for 1, 5, 20 and 100 us at 20 mA and at 0.1 mA; each restart runs 170 us past EN rising.
* Steps stay at or under 100 ns, since longer ones stalled Newton at the wake-up edges.
foreach load 60 12k
  foreach off 1u 5u 20u 100u
    alterparam rload=$load
    alterparam off_time=$off
    reset
    let restart_time = 12e-6 + $off
    let stop_time = restart_time + 170e-6
    let settle_from = stop_time - 10e-6
    set restart_time = "$&restart_time"
    set stop_time = "$&stop_time"
    set settle_from = "$&settle_from"
    tran 0.05u $stop_time 0 0.1u
    wrdata devices_{$load}_{$off}.dat $lv_nodes
    let iin = -i(vsupply)
    meas tran before_min min v(vout) from=1u to=10u
    meas tran before_max max v(vout) from=1u to=10u
    let low = $before_low
    if before_min < low
      let low = before_min
    end
    let high = $before_high
    if before_max > high
      let high = before_max
    end
    set before_low = "$&low"
    set before_high = "$&high"
    meas tran iin_peak max iin from=$restart_time to=$stop_time
    meas tran vout_peak max v(vout) from=$restart_time to=$stop_time
    meas tran vout_settled avg v(vout) from=$settle_from to=$stop_time

    * dip from VOUT at run's rise; where run never fell, from VOUT as EN falls
    let run_share = v(xdut.xcore.run)/v(vin)
    meas tran run_lowest min run_share from=10u to=$restart_time
    if run_lowest < 0.5
      meas tran run_back when run_share=0.5 rise=1 from=10u
    else
      meas tran run_back when v(en)=0.75 fall=1
    end
    meas tran vout_at_run find v(vout) at=run_back
    meas tran vout_after_run min v(vout) from=run_back to=$stop_time
    let dip = vout_at_run - vout_after_run
    let dip_high = $dip_worst
    if dip > dip_high
      let dip_high = dip
    end
    set dip_worst = "$&dip_high"
    let iin_high = $iin_worst
    if iin_peak > iin_high
      let iin_high = iin_peak
    end
    let vout_high = $vout_worst
    if vout_peak > vout_high
      let vout_high = vout_peak
    end
    let settled_low = $settled_worst
    if vout_settled < settled_low
      let settled_low = vout_settled
    end
    set iin_worst = "$&iin_high"
    set vout_worst = "$&vout_high"
    set settled_worst = "$&settled_low"
  end
end
let restart_iin_peak_ma = 1000*$iin_worst
let restart_vout_peak_v = $vout_worst
echo "restart_iin_peak_ma = $&restart_iin_peak_ma"
echo "restart_vout_peak_v = $&restart_vout_peak_v"
let restart_vout_settled_v = $settled_worst
echo "restart_vout_settled_v = $&restart_vout_settled_v"
* each case must start from regulation, or its restart is a start-up
let restart_before_low_v = $before_low
let restart_before_high_v = $before_high
echo "restart_before_low_v = $&restart_before_low_v"
echo "restart_before_high_v = $&restart_before_high_v"
let restart_dip_mv = 1000*$dip_worst
echo "restart_dip_mv = $&restart_dip_mv"
.endc
.end
