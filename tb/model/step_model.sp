weitrak load step on the behavioural model, 1 mA to 20 mA and back
.include signoff.spice
.include parameters.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

nregulator vin vout 0 en vref weitrak_fitted

* 1 us edges, up at 20 us and down at 150 us
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 pwl(0 1m 20u 1m 21u 20m 150u 20m 151u 1m)

.nodeset v(vout)=1.2

.control
save v(vout)
op
tran 0.05u 300u 0 0.2u
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata step_model.dat vout
.endc
.end
