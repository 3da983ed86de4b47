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

T {turn-on boost} 0 250 0 0 0.3 0.3 {}
T {While run is low the gate sits at VIN and Cc is empty, so at run's rise the amplifier alone took 1.1 us to slew the gate down to the pass device's threshold while a 20 mA load drew VOUT down. For about 1 us after run rises, a resistor pulls the gate down whenever a 1/1000 replica of the pass device carries less than about 4 uA, which also fills Cc. The soft-start lifts ss as run rises, so the amplifier then carries on from there. Every node of the boost sits at a rail while EN is low or the loop regulates, so it draws no current then, and with run high the window is closed at the operating point.} 0 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 520 0 1 {name=l21 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 550 0 0 {name=Preplica l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 550 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 120 550 0 1 {name=l24 lab=VIN}
T {1/1000 of the pass device} 160 540 0 0 0.15 0.15 {}
N 120 580 120 600 {lab=sense}
N 120 600 120 620 {lab=sense}
C {lab_pin.sym} 120 600 0 0 {name=l50 lab=sense}
C {sg13g2_pr/rppd.sym} 120 650 0 0 {name=Rsense w=0.5u l=98u b=3 m=1 model=rppd body=GND spiceprefix=X}
T {200 kohm, trips near 4 uA} 160 660 0 0 0.15 0.15 {}
N 120 680 120 720 {lab=sense_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 750 0 0 {name=Nsense_foot l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 750 0 0 {name=l20 lab=window_b}
C {lab_pin.sym} 120 750 0 1 {name=l22 lab=GND}
C {lab_pin.sym} 120 780 0 1 {name=l25 lab=GND}
T {replica current only inside the window; an nmos at the foot, since a pmos switch at VIN cut the replica before the window closed at 1.5 V} 160 740 0 0 0.15 0.15 {}
N 120 600 330 600 {lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 500 0 0 {name=Psense l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 600 0 0 {name=Nsense l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 330 500 330 600 {lab=sense}
N 370 530 370 570 {lab=sense_b}
C {lab_pin.sym} 370 550 0 1 {name=l26 lab=sense_b}
C {lab_pin.sym} 370 470 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 370 500 0 1 {name=l28 lab=VIN}
C {lab_pin.sym} 370 600 0 1 {name=l29 lab=GND}
C {lab_pin.sym} 370 630 0 1 {name=l30 lab=GND}
T {skewed inverter, trips near the nmos threshold} 330 660 0 0 0.15 0.15 {}
N 620 520 620 570 {lab=window}
C {lab_pin.sym} 620 520 0 0 {name=l49 lab=window}
C {sg13g2_pr/cap_cmim.sym} 620 600 0 0 {name=Cwindow model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l34 lab=GND}
T {1.5 pF} 660 610 0 0 0.15 0.15 {}
N 620 520 760 520 {lab=window}
C {sg13g2_pr/rhigh.sym} 760 490 0 0 {name=Rwindow w=0.5u l=83.5u b=3 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 760 460 0 0 {name=l35 lab=run}
T {1 Mohm, window about 1 us} 800 480 0 0 0.15 0.15 {}
N 760 520 880 520 {lab=window}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=Pwindow l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=Nwindow l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 880 500 880 600 {lab=window}
N 920 530 920 570 {lab=window_b}
C {lab_pin.sym} 920 550 0 1 {name=l36 lab=window_b}
C {lab_pin.sym} 920 470 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 920 500 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 920 600 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 920 630 0 1 {name=l40 lab=GND}
T {minimum hv inverter} 880 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 420 0 0 {name=Rboost w=1u l=57u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l41 lab=gate}
T {15 kohm, 60 to 230 uA from the gate} 1260 410 0 0 0.15 0.15 {}
N 1220 450 1220 470 {lab=boost_top}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=Nboost_run l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=run}
C {lab_pin.sym} 1220 500 0 1 {name=l43 lab=GND}
N 1220 530 1220 550 {lab=boost_middle}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 580 0 0 {name=Nboost_window l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 580 0 0 {name=l44 lab=window_b}
C {lab_pin.sym} 1220 580 0 1 {name=l45 lab=GND}
N 1220 610 1220 630 {lab=boost_bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=Nboost_sense l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 660 0 0 {name=l46 lab=sense_b}
C {lab_pin.sym} 1220 660 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1220 690 0 1 {name=l48 lab=GND}
T {run and window and replica below its trip; wide, so Rboost sets the current} 1260 560 0 0 0.15 0.15 {}
C {lab_wire.sym} 120 700 0 0 {name=lw1 sig_type=std_logic lab=sense_foot}
C {lab_wire.sym} 1220 460 0 0 {name=lw2 sig_type=std_logic lab=boost_top}
C {lab_wire.sym} 1220 540 0 0 {name=lw3 sig_type=std_logic lab=boost_middle}
C {lab_wire.sym} 1220 620 0 0 {name=lw4 sig_type=std_logic lab=boost_bottom}
