v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Soft-start ramp: a copy of ibias_ss charges a cap_cmim from zero, with a clamp, a start filter and discharge switches} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 -660 0 0 {name=p2 lab=ibias_ss}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=en_on}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=run}
C {ipin.sym} -800 -540 0 0 {name=p5 lab=run_b}
C {opin.sym} -800 -500 0 0 {name=p6 lab=ss}
C {iopin.sym} -800 -460 0 0 {name=p7 lab=GND}

T {ramp current} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 1 {name=Pss_diode l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -580 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -520 0 0 {name=l3 lab=ibias_ss}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=ibias_ss}
T {two units of the ramp device} -260 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -550 0 0 {name=Pramp l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -550 0 0 {name=l5 lab=ibias_ss}
C {lab_pin.sym} 270 -580 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 270 -550 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 270 -520 0 1 {name=l8 lab=ramp}
T {one unit, half of ibias_ss} 290 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -550 0 0 {name=Pss_disable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -270 -550 0 0 {name=l9 lab=en_on}
C {lab_pin.sym} -230 -580 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} -230 -550 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} -230 -520 0 1 {name=l12 lab=ibias_ss}
T {switch, leakage only} -400 -480 0 0 0.15 0.15 {}

T {ramp capacitor, clamp and discharge} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=Cramp1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 0 -220 0 0 {name=l14 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 100 -250 0 0 {name=Cramp2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l15 lab=ramp}
C {lab_pin.sym} 100 -220 0 0 {name=l16 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=Cramp3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l17 lab=ramp}
C {lab_pin.sym} 200 -220 0 0 {name=l18 lab=GND}
T {three of four units, each under the 5625 um2 limit} 0 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -250 0 0 {name=Ndischarge l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 -250 0 0 {name=l19 lab=run_b}
C {lab_pin.sym} 470 -280 0 1 {name=l20 lab=ramp}
C {lab_pin.sym} 470 -250 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 470 -220 0 1 {name=l22 lab=GND}
T {empties 22 pF in well under 1 us} 490 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -250 0 0 {name=Mclamp l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 730 -250 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 770 -280 0 1 {name=l24 lab=ramp}
C {lab_pin.sym} 770 -250 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 770 -220 0 1 {name=l26 lab=clamp_tap}
T {diode, its falling VGS offsets the ptat drop below} 790 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 770 -100 0 0 {name=Rclamp w=0.5u l=120.0u b=7 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l27 lab=clamp_tap}
C {lab_pin.sym} 770 -70 0 0 {name=l28 lab=GND}
T {500 kohm, ptat drop near 0.15 V} 810 -110 0 0 0.15 0.15 {}

T {start filter} 0 0 0 0 0.3 0.3 {}
T {The amplifier sees the ramp through an RC, so its slope starts from zero. A step in slope left the loop 2 us behind and doubled the input current at fast_hot.} 0 30 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=Rfilter w=0.5u l=98.0u b=15 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l29 lab=ramp}
C {lab_pin.sym} 0 180 0 0 {name=l30 lab=ss}
T {800 kohm, 4 us with Cfilter in series with the ramp capacitor} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cfilter model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=ss}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=GND}
T {fourth unit of the ramp capacitor, so the slope is unchanged} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=Nfilter_discharge l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 300 0 0 {name=l33 lab=run_b}
C {lab_pin.sym} 470 270 0 1 {name=l34 lab=ss}
C {lab_pin.sym} 470 300 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 470 330 0 1 {name=l36 lab=GND}
T {empties Cfilter at once, not through Rfilter} 490 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=Cwire_ss model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=ss}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=GND}
T {route to the amplifier} 730 290 0 0 0.15 0.15 {}
