v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=GND dir=inout}
T {VIN} -55 -47 0 0 0.2 0.2 {}
T {gate} -55 -27 0 0 0.2 0.2 {}
T {GND} -55 -7 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
