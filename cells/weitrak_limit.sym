v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 0 100 0 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gate dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias_amp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_on dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en_off dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=limiting dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=GND dir=inout}
T {VIN} -75 -67 0 0 0.2 0.2 {}
T {gate} -75 -47 0 0 0.2 0.2 {}
T {ibias_amp} -75 -27 0 0 0.2 0.2 {}
T {en_on} -75 -7 0 0 0.2 0.2 {}
T {en_off} -75 13 0 0 0.2 0.2 {}
T {limiting} 75 -7 0 1 0.2 0.2 {}
T {GND} -75 53 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
