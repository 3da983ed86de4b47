start-up as an RC charge from a ramped source after EN

* EN from 0.4 V to 1.1 V over 1 us at 10 us, through 0.75 V at 10.5 us
venable en 0 pwl(0 0.4 10u 0.4 11u 1.1)

* 0 to 1.2 V over 2 us from 12 us, into 100 ohm and 0.2 uF
vsupply supply 0 pwl(0 0 12u 0 14u 1.2)
rcharge supply vout 100
coutput vout 0 0.2u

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
