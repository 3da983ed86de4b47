v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 7 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VIN dir=inout}
T {VIN} -75 -187 0 0 0.2 0.2 {}
L 7 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=ibias_ss dir=inout}
T {ibias_ss} -75 -167 0 0 0.2 0.2 {}
L 7 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=en_on dir=in}
T {en_on} -75 -147 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=en_off dir=in}
T {en_off} -75 -127 0 0 0.2 0.2 {}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=run dir=in}
T {run} -75 -107 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=run_b dir=in}
T {run_b} -75 -87 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VOUT dir=inout}
T {VOUT} -75 -67 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ss dir=out}
T {ss} -75 -47 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GND dir=inout}
T {GND} -75 -27 0 0 0.2 0.2 {}
T {@symname} 0 -220 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
