weitrak line and load train on the behavioural model
.include header.spice
.include parameters.spice
* the train's own sources, ESR and stop time, written by python3 -m weitrak_model trains
.include train.spice

rsupply supply vin 0.05
venable enable_source 0 1.1
renable enable_source en 1k
vreference reference_source 0 0.5
rreference reference_source vref 10k

nregulator vin vout 0 en vref weitrak_fitted

cout vout esr_node 1u
resr esr_node 0 {esr}

.nodeset v(vout)=1.2

.control
save v(vout)
run
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata train.dat vout
.endc
.end
