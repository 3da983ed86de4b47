v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Soft-start ramp: a copy of ibias_ss charges a cap_cmim, with a clamp, a start filter, discharge while EN is low and tracking of the output while run is low} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 -660 0 0 {name=p2 lab=ibias_ss}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=en_on}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=en_off}
C {ipin.sym} -800 -540 0 0 {name=p5 lab=run}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=run_b}
C {iopin.sym} -800 -460 0 0 {name=p7 lab=VOUT}
C {opin.sym} -800 -420 0 0 {name=p8 lab=ss}
C {iopin.sym} -800 -380 0 0 {name=p9 lab=GND}

T {ramp current} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 1 {name=Pss_diode l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -580 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -520 0 0 {name=l3 lab=ibias_ss}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=ibias_ss}
T {two units of the ramp device} -260 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -550 0 0 {name=Pramp l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -550 0 0 {name=l5 lab=ibias_ss}
C {lab_pin.sym} 270 -580 0 1 {name=l6 lab=ramp_source}
C {lab_pin.sym} 270 -550 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 270 -520 0 1 {name=l8 lab=ramp}
T {one unit, half of ibias_ss} 290 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -680 0 0 {name=Pramp_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -680 0 0 {name=l79 lab=run_b}
C {lab_pin.sym} 270 -710 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 270 -680 0 1 {name=l81 lab=VIN}
N 270 -650 270 -580 {lab=ramp_source}
T {ramp current only while run is high, or it lifts the tracked ramp above the tap} 290 -720 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 430 -250 0 0 {name=l19 lab=en_off}
C {lab_pin.sym} 470 -280 0 1 {name=l20 lab=ramp}
C {lab_pin.sym} 470 -250 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 470 -220 0 1 {name=l22 lab=GND}
T {empties 22 pF in well under 1 us while EN is low} 490 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -250 0 0 {name=Mclamp l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 730 -250 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 770 -280 0 1 {name=l24 lab=ramp}
C {lab_pin.sym} 770 -250 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 770 -220 0 1 {name=l26 lab=clamp_tap}
T {diode, its falling VGS offsets the ptat drop below} 790 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 770 -100 0 0 {name=Rclamp1 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l300 lab=clamp_tap}
C {lab_pin.sym} 770 -70 0 0 {name=l301 lab=clamp_chain1}
C {sg13g2_pr/rppd.sym} 830 -100 0 0 {name=Rclamp2 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 830 -130 0 0 {name=l302 lab=clamp_chain1}
C {lab_pin.sym} 830 -70 0 0 {name=l303 lab=clamp_chain2}
C {sg13g2_pr/rppd.sym} 890 -100 0 0 {name=Rclamp3 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 890 -130 0 0 {name=l304 lab=clamp_chain2}
C {lab_pin.sym} 890 -70 0 0 {name=l305 lab=clamp_chain3}
C {sg13g2_pr/rppd.sym} 950 -100 0 0 {name=Rclamp4 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 950 -130 0 0 {name=l306 lab=clamp_chain3}
C {lab_pin.sym} 950 -70 0 0 {name=l307 lab=clamp_chain4}
C {sg13g2_pr/rppd.sym} 1010 -100 0 0 {name=Rclamp5 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1010 -130 0 0 {name=l308 lab=clamp_chain4}
C {lab_pin.sym} 1010 -70 0 0 {name=l309 lab=clamp_chain5}
C {sg13g2_pr/rppd.sym} 1070 -100 0 0 {name=Rclamp6 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l310 lab=clamp_chain5}
C {lab_pin.sym} 1070 -70 0 0 {name=l311 lab=GND}
T {six units of the bias cell's Rcore, so the ptat drop is the core's own ratio and not the rppd corner} 770 -40 0 0 0.15 0.15 {}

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
C {lab_pin.sym} 430 300 0 0 {name=l33 lab=en_off}
C {lab_pin.sym} 470 270 0 1 {name=l34 lab=ss}
C {lab_pin.sym} 470 300 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 470 330 0 1 {name=l36 lab=GND}
T {empties Cfilter at once while EN is low, not through Rfilter} 490 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=Cwire_ss model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=ss}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=GND}
T {route to the amplifier} 730 290 0 0 0.15 0.15 {}

T {output tracking while run is low} 0 450 0 0 0.3 0.3 {}
T {While EN is high and run is low, ramp and ss follow VOUT / 2.5 from a replica divider, 4 % below fb and lower still by the switch, so a restart begins at the output and never above it. EN low opens the top switch, so no path is left.} 0 480 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=track_top}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rtrack_top1 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=Rtrack_top2 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=Rtrack_top3 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rtrack_top4 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=Rtrack_top5 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rtrack_top6 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rtrack_top7 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rtrack_top_half w=1u l=12u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=Rtrack_bottom1 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=Rtrack_bottom2 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=Rtrack_bottom3 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=Rtrack_bottom4 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=Rtrack_bottom5 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l40 lab=track_tap}
T {seven and a half 6.3 kohm units above the tap} 40 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 570 0 0 {name=l41 lab=track_tap}
C {lab_pin.sym} 200 870 0 0 {name=l42 lab=GND}
T {five below, ratio 2.5} 240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=Ntrack_output l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 600 0 0 {name=l43 lab=track}
C {lab_pin.sym} 470 570 0 1 {name=l44 lab=VOUT}
C {lab_pin.sym} 470 600 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 470 630 0 1 {name=l46 lab=track_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 600 0 0 {name=Ptrack_output l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 600 0 0 {name=l47 lab=track_b}
C {lab_pin.sym} 670 570 0 1 {name=l48 lab=VOUT}
C {lab_pin.sym} 670 600 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 670 630 0 1 {name=l50 lab=track_top}
T {transmission gate from VOUT, passes 0 to 1.2 V} 450 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 800 0 0 {name=Ntrack_ramp l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 800 0 0 {name=l51 lab=track}
C {lab_pin.sym} 470 770 0 1 {name=l52 lab=ramp}
C {lab_pin.sym} 470 800 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 470 830 0 1 {name=l54 lab=track_tap}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 800 0 0 {name=Ntrack_ss l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 800 0 0 {name=l55 lab=track}
C {lab_pin.sym} 670 770 0 1 {name=l56 lab=ss}
C {lab_pin.sym} 670 800 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 670 830 0 1 {name=l58 lab=track_tap}
T {the tap stays under 0.5 V, so nmos switches suffice} 450 860 0 0 0.15 0.15 {}

T {track = en_on and run_b} 1000 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=Ptrack_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 600 0 0 {name=l59 lab=en_on}
C {lab_pin.sym} 1020 570 0 1 {name=l60 lab=VIN}
C {lab_pin.sym} 1020 600 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1020 630 0 1 {name=l62 lab=track_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 600 0 0 {name=Ptrack_run l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 600 0 0 {name=l63 lab=run_b}
C {lab_pin.sym} 1170 570 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 1170 600 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1170 630 0 1 {name=l66 lab=track_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 720 0 0 {name=Ntrack_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 720 0 0 {name=l67 lab=en_on}
C {lab_pin.sym} 1100 690 0 1 {name=l68 lab=track_b}
C {lab_pin.sym} 1100 720 0 1 {name=l69 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 810 0 0 {name=Ntrack_run l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 750 1100 780 {lab=track_stack}
C {lab_pin.sym} 1060 810 0 0 {name=l70 lab=run_b}
C {lab_pin.sym} 1100 810 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 1100 840 0 1 {name=l72 lab=GND}
T {nand, minimum hv} 1000 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=Ptrack l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=Ntrack l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1380 600 1380 700 {lab=track_b}
N 1420 630 1420 670 {lab=track}
C {lab_pin.sym} 1380 650 0 0 {name=l73 lab=track_b}
C {lab_pin.sym} 1420 650 0 1 {name=l74 lab=track}
C {lab_pin.sym} 1420 570 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420 600 0 1 {name=l76 lab=VIN}
C {lab_pin.sym} 1420 700 0 1 {name=l77 lab=GND}
C {lab_pin.sym} 1420 730 0 1 {name=l78 lab=GND}
T {minimum hv inverter} 1380 760 0 0 0.15 0.15 {}
