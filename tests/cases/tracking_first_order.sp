Mz's gate network through a load step, driven from the chain gate and the pass gate

* chain gate 0.43 V down and 0.30 V back, pass gate 0.40 V down and 0.25 V back,
* every edge 1 us, at 50 us and 350 us
vsupply vin 0 3.3
vchain chain_gate 0 pwl(0 2.5 50u 2.5 51u 2.07 350u 2.07 351u 2.37) ac 1
vpass pass_gate 0 pwl(0 2.6 50u 2.6 51u 2.2 350u 2.2 351u 2.45)

* Rb from the chain, Cf from the pass gate, the rest of the gate's load to the supply
rslow chain_gate zero_gate 4meg
csense pass_gate zero_gate 6p
crest vin zero_gate 1p

* output held at 1.2 V
voutput vout 0 1.2

.control
op
ac dec 50 10 10meg
let follow = mag(v(zero_gate)/v(chain_gate))
set wr_singlescale
set wr_vecnames
wrdata tracking_ac.dat follow

tran 0.05u 650u 0 0.2u
let vout = v(vout)
let vsg = v(vin) - v(zero_gate)
wrdata tracking.dat vsg vout
.endc
.end
