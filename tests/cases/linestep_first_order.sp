line step coupled into the output and into Mz's gate through first-order networks

* 1.5 to 3.6 V over 1 us at 50 us, back over 0.5 us at 350 us
vsupply vin 0 pwl(0 1.5 50u 1.5 51u 3.6 350u 3.6 350.5u 1.5)

* output held at 1.2 V through 2 ohm, 10 nF from the supply
vreference reference 0 1.2
routput reference vout 2
coutput vout 0 1u
ccouple vin vout 10n

* gate held 0.8 V under the supply through 1 Mohm, 18 pF to the supply and 2 pF to ground
vbias vin bias 0.8
rbias bias zero_gate 1meg
csupply vin zero_gate 18p
cground zero_gate 0 2p

.control
op
tran 0.05u 650u 0 0.2u
let vout = v(vout)
let vsg = v(vin) - v(zero_gate)
set wr_singlescale
set wr_vecnames
wrdata linestep.dat vout vsg
.endc
.end
