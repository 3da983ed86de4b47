v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {lab_pin.sym} -400 -300 0 0 {name=l1 lab=VIN}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=gate}
C {lab_pin.sym} -400 -260 0 0 {name=l2 lab=gate}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=run}
C {lab_pin.sym} -400 -220 0 0 {name=l3 lab=run}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VOUT}
C {lab_pin.sym} -400 -180 0 0 {name=l4 lab=VOUT}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=GND}
C {lab_pin.sym} -400 -140 0 0 {name=l5 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpass l=0.5u w=4000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X as=766p ad=760p ps=4117u pd=4076u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VIN}
T {33 mA at 0.3 V drop, 1.5 V slow and cold} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mpullup l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=run}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 520 0 0 1 {name=l13 lab=VIN}
T {small, only holds the gate at VIN before run} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cwire_gate model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=GND}
T {gate route to amplifier and zero} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=Cwire_output model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=VOUT}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=GND}
T {wide output bus} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cwire_supply model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=VIN}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=GND}
T {wide supply bus} 1660 -10 0 0 0.2 0.2 {}
