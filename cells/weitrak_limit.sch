v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=gate}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=ibias_amp}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=en_on}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=en_off}
C {opin.sym} -400 -500 0 0 {name=p6 lab=limiting}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=GND}

T {pass current sense} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 1 {name=Msense l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -300 0 1 {name=l1 lab=gate}
C {lab_pin.sym} 80 -330 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=VIN}
T {1/1000 of the pass device} -60 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 1 {name=Nsense_diode l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 80 30 0 0 {name=l5 lab=GND}
T {four units, wide so the sense drain stays low} -140 60 0 0 0.15 0.15 {}
N 80 -270 80 -60 {lab=sense}
N 80 -60 80 -30 {lab=sense}
N 80 -60 150 -60 {lab=sense}
N 150 -60 150 0 {lab=sense}
N 120 0 150 0 {lab=sense}
C {lab_pin.sym} 150 -60 0 1 {name=l51 lab=sense}
N 150 0 240 0 {lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=Ncompare l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=GND}
T {one unit, a quarter of the sense current} 220 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=Cwire_sense model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l8 lab=sense}
C {lab_pin.sym} 0 180 0 0 {name=l9 lab=GND}
T {sense route from the pass} 30 140 0 0 0.15 0.15 {}

T {reference} 260 -560 0 0 0.3 0.3 {}
T {Pref mirrors the amplifier's 2 uA bias diode (ibias_amp, 4/2 um), so the limit needs no bias leg of its own and is off whenever the amplifier's switch holds that diode at VIN.} 160 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 1 {name=Pref l=2u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=7.44p ad=7.44p ps=43.72u pd=43.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -330 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=ibias_amp}
T {nine units of the diode, 18 uA against the quarter copy} 220 -400 0 0 0.15 0.15 {}
N 280 -270 280 -150 {lab=excess}
N 280 -150 280 -30 {lab=excess}
C {lab_pin.sym} 280 -150 0 0 {name=l52 lab=excess}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=Cwire_reference model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l15 lab=ibias_amp}
C {lab_pin.sym} 500 180 0 0 {name=l16 lab=GND}
T {route from the amplifier's bias} 530 140 0 0 0.15 0.15 {}

T {excess into the pass gate} 560 -560 0 0 0.3 0.3 {}
T {The quarter copy's current above the reference is mirrored 20 times onto the pass gate. Every node in the loop but the pass gate is a diode, so the gate with Cc and Cg is its one slow pole.} 560 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 1 {name=Pexcess_diode l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -330 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=VIN}
T {unit} 520 -360 0 0 0.15 0.15 {}
N 280 -150 580 -150 {lab=excess}
N 580 -270 580 -240 {lab=excess}
N 580 -240 580 -150 {lab=excess}
N 580 -240 650 -240 {lab=excess}
N 650 -240 650 -300 {lab=excess}
N 620 -300 650 -300 {lab=excess}
N 650 -300 680 -300 {lab=excess}
N 650 -380 650 -300 {lab=excess}
N 650 -380 880 -380 {lab=excess}
N 880 -380 880 -300 {lab=excess}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=Ppull l=0.5u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X as=8.2p ad=7.6p ps=52.2u pd=47.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 720 -270 0 1 {name=l21 lab=gate}
T {20 units, outruns the amplifier's sink} 740 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=Cwire_excess model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l22 lab=excess}
C {lab_pin.sym} 700 180 0 0 {name=l23 lab=GND}
T {mirror gate route} 730 140 0 0 0.15 0.15 {}

T {limiting flag} 880 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Pdetect l=0.5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 920 -300 0 1 {name=l25 lab=VIN}
T {four units of the excess} 940 -360 0 0 0.15 0.15 {}
N 920 -270 920 -150 {lab=limit_sense}
N 920 -150 920 -60 {lab=limit_sense}
N 920 -60 920 -30 {lab=limit_sense}
C {lab_pin.sym} 920 -150 0 0 {name=l53 lab=limit_sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Ndetect_load l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=en_on}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 920 30 0 1 {name=l28 lab=GND}
T {long, 0.2 to 2 uA, under the excess copy} 780 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=Ndetect_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=en_off}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=GND}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=GND}
N 1020 -30 1020 -60 {lab=limit_sense}
N 1020 -60 920 -60 {lab=limit_sense}
T {low while off} 1000 100 0 0 0.15 0.15 {}
N 920 -150 1180 -150 {lab=limit_sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Pflag_invert l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -330 0 1 {name=l32 lab=VIN}
C {lab_pin.sym} 1220 -300 0 1 {name=l33 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Nflag_invert l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 0 0 1 {name=l34 lab=GND}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=GND}
N 1180 -300 1180 -150 {lab=limit_sense}
N 1180 -150 1180 0 {lab=limit_sense}
N 1220 -270 1220 -150 {lab=limiting_b}
N 1220 -150 1220 -30 {lab=limiting_b}
N 1220 -150 1300 -150 {lab=limiting_b}
N 1300 -150 1380 -150 {lab=limiting_b}
C {lab_pin.sym} 1300 -150 0 0 {name=l54 lab=limiting_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=Pflag_out l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -330 0 1 {name=l36 lab=VIN}
C {lab_pin.sym} 1420 -300 0 1 {name=l37 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=Nflag_out l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 0 0 1 {name=l38 lab=GND}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=GND}
N 1380 -300 1380 -150 {lab=limiting_b}
N 1380 -150 1380 0 {lab=limiting_b}
N 1420 -270 1420 -150 {lab=limiting}
N 1420 -150 1420 -30 {lab=limiting}
N 1420 -150 1500 -150 {lab=limiting}
C {lab_pin.sym} 1500 -150 0 1 {name=l40 lab=limiting}
T {two minimum hv inverters} 1200 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cwire_limiting model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l41 lab=limiting}
C {lab_pin.sym} 1600 30 0 0 {name=l42 lab=GND}
T {route to the soft-start} 1630 -10 0 0 0.15 0.15 {}

T {power down} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -750 0 0 {name=Poff_excess l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -750 0 0 {name=l47 lab=en_on}
C {lab_pin.sym} 320 -780 0 1 {name=l48 lab=VIN}
C {lab_pin.sym} 320 -750 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 320 -720 0 1 {name=l50 lab=excess}
T {switch, holds the excess mirror off while EN is low} 0 -850 0 0 0.15 0.15 {}
