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

.control
save v(vout) i(vsupply) v(en) v(vin) v(xdut.xcore.run)
* turn-off delay from EN falling through 0.75 V to run falling, EN low for 20 us at 20 mA
alterparam off_time=20u
reset
tran 0.05u 40u 0 0.1u
let run_share = v(xdut.xcore.run)/v(vin)
meas tran enable_fall when v(en)=0.75 fall=1
meas tran run_fall when run_share=0.5 fall=1
let off_delay_us = 1e6*(run_fall - enable_fall)
echo "off_delay_us = $&off_delay_us"

set iin_worst = 0
set vout_worst = 0
set settled_worst = 2

* EN low for 1, 10, 30 and 100 us at 20 mA and at 0.1 mA; each restart runs 170 us past EN rising.
* Steps stay at or under 100 ns, since longer ones stalled Newton at the wake-up edges.
foreach load 60 12k
  foreach off 1u 10u 30u 100u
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
    let iin = -i(vsupply)
    meas tran iin_peak max iin from=$restart_time to=$stop_time
    meas tran vout_peak max v(vout) from=$restart_time to=$stop_time
    meas tran vout_settled avg v(vout) from=$settle_from to=$stop_time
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
.endc
.end
