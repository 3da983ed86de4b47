v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 -60 80 -60 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VIN dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ss dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=fb dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias_amp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=en_on dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=gate dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=GND dir=inout}
T {VIN} -55 -67 0 0 0.2 0.2 {}
T {VREF} -55 -47 0 0 0.2 0.2 {}
T {ss} -55 -27 0 0 0.2 0.2 {}
T {fb} -55 -7 0 0 0.2 0.2 {}
T {ibias_amp} -55 13 0 0 0.2 0.2 {}
T {en_on} -55 33 0 0 0.2 0.2 {}
T {gate} 55 -67 0 1 0.2 0.2 {}
T {GND} -55 53 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
