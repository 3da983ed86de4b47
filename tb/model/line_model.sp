weitrak line step on the behavioural model, VIN from 1.5 V to 3.6 V and back at 20 mA
.include signoff.spice
.include parameters.spice
.param iload=2e-2 esr=1 vlow=1.5 vhigh=3.6

* the step spans the whole input range at every corner; 1 us edges, up at 50 us and down at 350 us
vsupply supply 0 pwl(0 {vlow} 50u {vlow} 51u {vhigh} 350u {vhigh} 351u {vlow})
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

nregulator vin vout 0 en vref weitrak_fitted

cout vout esr_node 1u
resr esr_node 0 {esr}
rload vout 0 {1.2/iload}

.nodeset v(vout)=1.2

.control
save v(vout) v(vin) v(nregulator#gate) v(nregulator#zero_gate)
op
tran 0.05u 650u 0 0.2u
let vout = v(vout)
let vsg = v(vin) - v(nregulator#zero_gate)
let pass_vsg = v(vin) - v(nregulator#gate)
set wr_singlescale
set wr_vecnames
wrdata line_model.dat vout vsg pass_vsg
.endc
.end
