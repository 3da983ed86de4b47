weitrak line step on the transistors, VIN from 1.5 V to 3.6 V and back at 20 mA
.include signoff.spice
.param iload=2e-2 esr=1 vlow=1.5 vhigh=3.6

* the step spans the whole input range at every corner, so the corner's vdd is not used;
* 1 us edges, up at 50 us and down at 350 us
vsupply supply 0 pwl(0 {vlow} 50u {vlow} 51u {vhigh} 350u {vhigh} 351u {vlow})
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

xdut vin vout 0 en vref weitrak

cout vout esr_node 1u
resr esr_node 0 {esr}
* a resistive load of iload at 1.2 V, as a test board has; an ideal sink would hold its
* current with the pass off and pull VOUT several volts below ground, a state no load reaches
rload vout 0 {1.2/iload}

* the enabled, running state at the low rail
.nodeset v(xdut.xcore.en_on)={vlow} v(xdut.xcore.en_off)=0 v(xdut.xcore.ready)={vlow}
.nodeset v(xdut.xcore.run)={vlow} v(xdut.xcore.run_b)=0 v(xdut.xcore.ss)=0.85
.nodeset v(xdut.xcore.gate)={vlow-0.75-18*iload}
.nodeset v(xdut.xcore.xenable.en_sense)=0 v(xdut.xcore.xenable.vin_ok)={vlow} v(xdut.xcore.xenable.vref_ok)={vlow}
.nodeset v(xdut.xcore.xenable.vin_low)=0 v(xdut.xcore.xenable.vref_low)=0 v(xdut.xcore.xbias.ready_b)=0
.nodeset v(xdut.xcore.ibias_enable)={vlow-0.85} v(xdut.xcore.ibias_amp)={vlow-0.9}
.nodeset v(xdut.xcore.ibias_ss)={vlow-0.85}
.nodeset v(xdut.xcore.xamplifier.common_source)=0.9 v(xdut.xcore.xamplifier.mirror)={vlow-0.85}
.nodeset v(vout)=1.2 v(xdut.fb)=0.5

.control
* where Newton, gmin stepping and source stepping all fail, ngspice's fallback simulates 400 us of
* power-up, long enough for the soft start to finish at every corner, so the regulating state is reached
optran 1 1 1 100n 400u 0
save v(vout) v(vin) v(xdut.xcore.gate) v(xdut.xcore.xzero.zero_gate)
op

tran 0.05u 650u 0 0.2u
let vout = v(vout)
let vsg = v(vin) - v(xdut.xcore.xzero.zero_gate)
let pass_vsg = v(vin) - v(xdut.xcore.gate)
set wr_singlescale
set wr_vecnames
wrdata line_transistors.dat vout vsg pass_vsg
.endc
.end
