weitrak start-up from EN into a 20 mA current sink
.include $ROOT/spice/weitrak.spice
.param esr=0.1

vsupply supply 0 {vdd}
rsupply supply vin 0.05

* EN through its source resistance with a 1 us edge at 10 us
venable enable_source 0 pwl(0 0.4 10u 0.4 11u 1.1)
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* 20 mA sink from 0.1 V up, fading to zero at 0 V as an electronic load does
cout vout esr_node 1u
resr esr_node 0 {esr}
bload vout 0 i=20m*(1-exp(-v(vout)/20m))

* the shut-down state before EN rises, so the operating point needs no stepping through the latches
.nodeset v(xdut.xcore.en_on)=0 v(xdut.xcore.en_off)={vdd} v(xdut.xcore.ready)=0
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)={vdd} v(xdut.xcore.ss)=0
.nodeset v(xdut.xcore.xenable.en_sense)={vdd} v(xdut.xcore.xenable.vin_ok)=0 v(xdut.xcore.xenable.vref_ok)=0
.nodeset v(xdut.xcore.xenable.vin_low)={vdd} v(xdut.xcore.xenable.vref_low)={vdd}
.nodeset v(xdut.xcore.xbias.ready_b)={vdd}
.nodeset v(xdut.xcore.gate)={vdd} v(xdut.xcore.xbias.nbias)=0 v(vout)=0 v(xdut.fb)=0
.nodeset v(xdut.xcore.xamplifier.common_source)=0 v(xdut.xcore.xamplifier.cascode_bias)=0
.nodeset v(xdut.xcore.xamplifier.mirror)={vdd} v(xdut.xcore.xamplifier.drain_fb)=0
.nodeset v(xdut.xcore.xamplifier.drain_ref)=0 v(xdut.xcore.xamplifier.sink_out)=0 v(xdut.xcore.xamplifier.sink_mirror)=0

.control
save v(vout) v(en) i(vsupply)
* stops 180 us after EN, well past the 150 us that start-up may take
tran 0.05u 190u 0 0.2u
let iin = -i(vsupply)
meas tran enable_rise when v(en)=0.75 rise=1
meas tran iin_peak max iin from=enable_rise to=190u
meas tran vout_peak max v(vout) from=enable_rise to=190u
meas tran vout_final avg v(vout) from=180u to=190u

* settled for good: the last entry into the 2 % band, from below or from above
meas tran band_low_last when v(vout)=1.176 cross=last
let settled = band_low_last
if vout_peak > 1.224
  meas tran band_high_last when v(vout)=1.224 cross=last
  if band_high_last > settled
    let settled = band_high_last
  end
end
let sink_settle_us = 1e6*(settled - enable_rise)
let sink_iin_peak_ma = 1000*iin_peak
echo "sink_settle_us = $&sink_settle_us"
echo "sink_iin_peak_ma = $&sink_iin_peak_ma"
echo "sink_vout_peak_v = $&vout_peak"
echo "sink_vout_final_v = $&vout_final"
.endc
.end
