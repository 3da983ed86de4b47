weitrak load step from 1 mA to 20 mA and back
.include $ROOT/spice/weitrak.spice
.param esr=0.1

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

* 1 us edges, up at 20 us and down at 150 us
cout vout esr_node 1u
resr esr_node 0 {esr}
iload vout 0 pwl(0 1m 20u 1m 21u 20m 150u 20m 151u 1m)

* the enabled, running state, so the operating point needs no stepping through the latches;
* the PTAT core (nbias, pbias) is left free: a guess 50 mV off there stalls Newton at -40 C
.nodeset v(xdut.xcore.en_on)={vdd} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={vdd}
.nodeset v(xdut.xcore.run)={vdd} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={vdd-0.77}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={vdd} v(xdut.xcore.xenable.vref_ok)={vdd}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.ibias_enable)={vdd-0.85} v(xdut.xcore.ibias_amp)={vdd-0.9}
.nodeset v(xdut.xcore.ibias_ss)={vdd-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={vdd-0.85}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner, so the regulating state is reached
optran 1 1 1 100n 400u 0
save v(vout)
op
tran 0.05u 300u 0 0.2u
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat vout
.endc
.end
