* weitrak top level

* core with the feedback wire opened for loop-gain benches
.subckt weitrak_core VIN VOUT GND EN VREF fb_divider fb_amplifier
xenable VIN EN VREF ready en_on en_off run run_b ibias_enable GND weitrak_enable
xbias VIN en_on en_off ready ibias_amp ibias_ss ibias_enable GND weitrak_bias
xsoftstart VIN ibias_ss en_on en_off run run_b VOUT ss GND weitrak_softstart
xamplifier VIN VREF ss fb_amplifier ibias_amp en_on gate GND weitrak_amplifier
xzero VIN gate GND weitrak_zero
xpass VIN gate run VOUT GND weitrak_pass
xdivider VOUT fb_divider GND weitrak_divider
.ends weitrak_core

.subckt weitrak VIN VOUT GND EN VREF
xcore VIN VOUT GND EN VREF fb fb weitrak_core
.ends weitrak
