weitrak wake-up from EN, and run held low below the VIN-valid threshold
.include $ROOT/spice/weitrak.spice
.param supply={vdd}

vsupply supply 0 {supply}
rsupply supply vin 0.05

* EN through its source resistance with a 1 us edge; the bias takes up to 12 us at 1.5 V and -40 C
venable enable_source 0 pwl(0 0.4 2u 0.4 3u 1.1)
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 12k

* the shut-down state before EN rises, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=0 v(xdut.xcore.en_off)={supply} v(xdut.xcore.ready)=0
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)={supply} v(xdut.xcore.ss)=0
.nodeset v(xdut.xcore.xenable.en_sense)={supply} v(xdut.xcore.xenable.vin_ok)=0 v(xdut.xcore.xenable.vref_ok)=0
.nodeset v(xdut.xcore.xenable.vin_low)={supply} v(xdut.xcore.xenable.vref_low)={supply}
.nodeset v(xdut.xcore.xbias.ready_b)={supply}
.nodeset v(xdut.xcore.gate)={supply} v(xdut.xcore.xbias.nbias)=0 v(vout)=0 v(xdut.fb)=0

.control
save v(en) v(vin) v(xdut.xcore.run)

* wake-up at the corner's supply
tran 0.02u 30u 0 0.1u
meas tran enable_time when v(en)=0.75 rise=1
let run_share = v(xdut.xcore.run)/v(vin)
meas tran run_time when run_share=0.5 rise=1
let wake_us = 1e6*(run_time - enable_time)
echo "wake_us = $&wake_us"

* VIN at 1.25 V, below the VIN-valid threshold: run stays low
alterparam supply=1.25
reset
tran 0.02u 30u 0 0.1u
let run_share = v(xdut.xcore.run)/v(vin)
meas tran run_peak max run_share
let run_low_peak_pct = 100*run_peak
echo "run_low_peak_pct = $&run_low_peak_pct"
.endc
.end
