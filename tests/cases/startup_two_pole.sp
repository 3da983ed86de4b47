two-pole regulator loop started by a reference ramp, overshooting out of the 2 % band

* EN from 0.4 V to 1.1 V over 1 us at 10 us, through 0.75 V at 10.5 us
venable en 0 pwl(0 0.4 10u 0.4 11u 1.1)

* reference from 0 to 1.2 V over 2 us from 12 us
vreference reference 0 pwl(0 0 12u 0 14u 1.2)

* error amplifier, 0.25 mS into 1 Mohm and 1 nF
gamplifier 0 gate reference vout 0.25m
ramplifier gate 0 1meg
camplifier gate 0 1n

* follower pass from the supply, 0.4 S, 1 uF output
vsupply supply 0 3.3
gpass supply vout gate vout 0.4
coutput vout 0 1u

.control
op
tran 0.05u 300u 0 0.2u
let vout = v(vout)
let iin = -i(vsupply)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata startup_main.dat vout iin en
.endc
.end
