two-pole regulator loop through a load step up and part of the way back

* error amplifier, 0.9 mS into 1 Mohm and 1 nF
vreference reference 0 1.2
gamplifier 0 gate reference vout 0.9m
ramplifier gate 0 1meg
camplifier gate 0 1n

* follower pass from the supply, 0.4 S, 1 uF output
vsupply supply 0 3.3
gpass supply vout gate vout 0.4
coutput vout 0 1u

* 1 to 20 mA at 20 us, down to 6 mA at 150 us, 1 us edges
iload vout 0 pwl(0 1m 20u 1m 21u 20m 150u 20m 151u 6m)

.control
op
tran 0.05u 300u 0 0.2u
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat vout
.endc
.end
