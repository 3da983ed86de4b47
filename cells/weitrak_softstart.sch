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
C {ipin.sym} -800 -440 0 0 {name=p10 lab=VREF}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=limiting}
C {opin.sym} -800 -420 0 0 {name=p8 lab=ss}
C {opin.sym} -800 -360 0 0 {name=p12 lab=reference}
C {iopin.sym} -800 -380 0 0 {name=p9 lab=GND}

T {ramp current} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 1 {name=Pss_diode l=16u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.44p ps=14.04u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -580 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -520 0 0 {name=l3 lab=ibias_ss}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=ibias_ss}
T {five 2/16 units, strong inversion for matching} -260 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -550 0 0 {name=Pramp l=16u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.96p ps=9.36u pd=6.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -550 0 0 {name=l5 lab=ibias_ss}
C {lab_pin.sym} 270 -550 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 270 -520 0 1 {name=l8 lab=ramp}
T {three units, 0.6 of ibias_ss} 290 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -680 0 0 {name=Pramp_limit l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -680 0 0 {name=l82 lab=limiting}
C {lab_pin.sym} 270 -680 0 1 {name=l83 lab=VIN}
N 270 -650 270 -580 {lab=ramp_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -810 0 0 {name=Pramp_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -810 0 0 {name=l79 lab=run_b}
C {lab_pin.sym} 270 -840 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 270 -810 0 1 {name=l81 lab=VIN}
N 270 -780 270 -710 {lab=ramp_enabled}
T {ramp current only while run is high and the limit is idle, or it lifts the tracked ramp above the tap} 290 -860 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1010 -70 0 0 {name=l309 lab=GND}
T {five units of the bias cell's Rcore at 0.6 of ibias_ss, so the ptat drop is the core's own ratio and not the rppd corner} 770 -40 0 0 0.15 0.15 {}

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

T {output tracking while run is low or the limit acts} 0 450 0 0 0.3 0.3 {}
T {Ramp and ss follow fb from a replica of the divider, 12 units over 5 as in weitrak_divider, with a short trim unit on top that sets them 0.5 % (2.5 mV) below fb, never above. The switch sits at the foot, where its resistance is small against the leg and barely moves with VIN, since one at VOUT added up to 18 kohm near 1.2 V.} 0 480 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=VOUT}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rtrack_top1 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=Rtrack_top2 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=Rtrack_top3 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rtrack_top4 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=Rtrack_top5 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rtrack_top6 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rtrack_top7 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rtrack_trim w=1u l=1.7u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l40 lab=track_tap}
T {seven 6.3 kohm units and a 0.5 kohm trim above the tap} 40 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 570 0 0 {name=l41 lab=track_tap}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=Rtrack_bottom1 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=Rtrack_bottom2 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=Rtrack_bottom3 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=Rtrack_bottom4 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=Rtrack_bottom5 w=1u l=24u b=0 m=1 model=rppd body=GND spiceprefix=X}
T {five below} 240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 930 0 0 {name=Ntrack_foot l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 200 870 200 900 {lab=track_foot}
C {lab_pin.sym} 160 930 0 0 {name=l46 lab=track}
C {lab_pin.sym} 200 930 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 200 960 0 1 {name=l44 lab=GND}
T {wide, about 100 ohm} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 800 0 0 {name=Ntrack_ramp l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 800 0 0 {name=l51 lab=track}
C {lab_pin.sym} 470 770 0 1 {name=l52 lab=ramp}
C {lab_pin.sym} 470 800 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 470 830 0 1 {name=l54 lab=track_tap}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 800 0 0 {name=Ntrack_ss l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 800 0 0 {name=l55 lab=track}
C {lab_pin.sym} 670 770 0 1 {name=l56 lab=ss}
C {lab_pin.sym} 670 800 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 670 830 0 1 {name=l58 lab=track_tap}
T {the tap stays under 0.5 V, so nmos switches suffice; 4 um keeps the lag behind a falling VOUT under 0.5 us} 450 860 0 0 0.15 0.15 {}

T {track = en_on and (run_b or limiting)} 1000 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=Ptrack_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 600 0 0 {name=l59 lab=en_on}
C {lab_pin.sym} 1020 570 0 1 {name=l60 lab=VIN}
C {lab_pin.sym} 1020 600 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1020 630 0 1 {name=l62 lab=track_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 540 0 0 {name=Ptrack_run l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 540 0 0 {name=l63 lab=run_b}
C {lab_pin.sym} 1170 510 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 1170 540 0 1 {name=l65 lab=VIN}
N 1170 570 1170 610 {lab=track_pull}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 640 0 0 {name=Ptrack_limit l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 640 0 0 {name=l84 lab=limiting}
C {lab_pin.sym} 1170 640 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 1170 670 0 1 {name=l66 lab=track_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 720 0 0 {name=Ntrack_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 720 0 0 {name=l67 lab=en_on}
C {lab_pin.sym} 1100 690 0 1 {name=l68 lab=track_b}
C {lab_pin.sym} 1100 720 0 1 {name=l69 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 810 0 0 {name=Ntrack_run l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 750 1100 780 {lab=track_stack}
N 1100 760 1200 760 {lab=track_stack}
N 1200 760 1200 780 {lab=track_stack}
C {lab_pin.sym} 1060 810 0 0 {name=l70 lab=run_b}
C {lab_pin.sym} 1100 810 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 1100 840 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 810 0 0 {name=Ntrack_limit l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 810 0 0 {name=l86 lab=limiting}
C {lab_pin.sym} 1200 810 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 1200 840 0 1 {name=l88 lab=GND}
T {and-or-invert, minimum hv} 1000 870 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 1650 650 0 0 {name=Ckick model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 620 0 0 {name=l89 lab=track_b}
C {lab_pin.sym} 1650 680 0 0 {name=l90 lab=ss}
T {about 35 fF, ss ends 2 to 6 mV over fb} 1690 640 0 0 0.15 0.15 {}
T {When tracking ends with VOUT falling under load, ss starts 2.5 mV under fb and the amplifier would wait for VOUT to fall below it before driving the gate. The rising track_b lifts ss a few mV, so the loop drives the pass device at once. Near regulation the lifted ss is above VREF and the comparator hands the reference to VREF, so the lift adds no overshoot.} 1650 480 0 0 0.15 0.15 {}

T {crossing comparator} 0 1200 0 0 0.3 0.3 {}
T {The amplifier's one reference device follows ss until ss reaches VREF, then VREF itself, so at a restart the loop holds fb where it is. The ss side is 2/3 of the VREF side, so the comparator trips 11 to 17 mV early on a still input and 5 to 10 mV early on the ramp. From there the reference settles onto VREF through 800 kohm into Cref, about as fast as the ramp was rising, since a reference that stopped at once left the loop's charging current running and VOUT 15 mV high.} 0 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1350 0 0 {name=Pcompare_tail l=16u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.44p ps=14.04u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1350 0 0 {name=l400 lab=ibias_ss}
C {lab_pin.sym} 220 1320 0 1 {name=l401 lab=VIN}
C {lab_pin.sym} 220 1350 0 1 {name=l402 lab=VIN}
N 220 1380 220 1420 {lab=compare_source}
N 100 1420 400 1420 {lab=compare_source}
T {five ramp units, 0.5 uA, so it trips within about 1 us} 240 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1480 0 0 {name=Pcompare_ss l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.76p ad=1.44p ps=13.76u pd=8.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 1480 0 0 {name=l403 lab=ss}
C {lab_pin.sym} 100 1480 0 1 {name=l404 lab=compare_source}
N 100 1420 100 1450 {lab=compare_source}
N 100 1510 100 1560 {lab=compare_drain_ss}
T {lv pair, well on its own source, under 1.2 V} 0 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1480 0 1 {name=Pcompare_reference l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.64p ad=2.16p ps=21.76u pd=12.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1480 0 1 {name=l405 lab=VREF}
C {lab_pin.sym} 400 1480 0 0 {name=l406 lab=compare_source}
N 400 1420 400 1450 {lab=compare_source}
N 400 1510 400 1560 {lab=compare_output}
T {3/2 of the ss side} 440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1590 0 1 {name=Ncompare_diode l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 1590 0 0 {name=l407 lab=GND}
C {lab_pin.sym} 100 1620 0 0 {name=l408 lab=GND}
N 140 1590 200 1590 {lab=compare_drain_ss}
N 200 1560 200 1590 {lab=compare_drain_ss}
N 100 1560 200 1560 {lab=compare_drain_ss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1590 0 0 {name=Ncompare_mirror l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 200 1590 360 1590 {lab=compare_drain_ss}
C {lab_pin.sym} 400 1590 0 1 {name=l409 lab=GND}
C {lab_pin.sym} 400 1620 0 1 {name=l410 lab=GND}
T {mirror load} 240 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 1350 0 0 {name=Pcompare_load l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 1350 0 0 {name=l411 lab=ibias_ss}
C {lab_pin.sym} 670 1320 0 1 {name=l412 lab=VIN}
C {lab_pin.sym} 670 1350 0 1 {name=l413 lab=VIN}
N 670 1380 670 1560 {lab=below}
T {one ramp unit} 690 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1590 0 0 {name=Ncompare_out l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 1590 0 0 {name=l414 lab=compare_output}
C {lab_pin.sym} 670 1590 0 1 {name=l415 lab=GND}
C {lab_pin.sym} 670 1620 0 1 {name=l416 lab=GND}
T {second stage into the VIN domain} 690 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 1350 0 0 {name=Pbelow_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 830 1350 0 0 {name=l417 lab=en_on}
C {lab_pin.sym} 870 1320 0 1 {name=l418 lab=VIN}
C {lab_pin.sym} 870 1350 0 1 {name=l419 lab=VIN}
C {lab_pin.sym} 870 1380 0 1 {name=l420 lab=below}
T {below high while EN is low, so VREF never reaches the discharged ss. While tracking, the reference moves to ss only once ss is below VREF, so it never jumps to the clamped ss.} 890 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 1480 0 0 {name=Cwire_below model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 1450 0 0 {name=l421 lab=below}
C {lab_pin.sym} 750 1510 0 0 {name=l422 lab=GND}

C {lab_pin.sym} 100 1420 0 0 {name=l448 lab=compare_source}
C {lab_pin.sym} 400 1560 0 1 {name=l449 lab=compare_output}
C {lab_pin.sym} 670 1560 0 1 {name=l450 lab=below}
C {lab_pin.sym} 1070 1470 0 0 {name=l451 lab=select_reference}
C {lab_pin.sym} 100 1560 0 0 {name=l452 lab=compare_drain_ss}

T {select_reference = not below} 1000 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 1300 0 0 {name=Pselect_below l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 1300 0 0 {name=l423 lab=below}
C {lab_pin.sym} 1170 1270 0 1 {name=l424 lab=VIN}
C {lab_pin.sym} 1170 1300 0 1 {name=l425 lab=VIN}
N 1170 1330 1170 1470 {lab=select_reference}
N 1070 1470 1170 1470 {lab=select_reference}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1500 0 0 {name=Nselect_below l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1030 1500 0 0 {name=l428 lab=below}
C {lab_pin.sym} 1070 1500 0 1 {name=l429 lab=GND}
C {lab_pin.sym} 1070 1530 0 1 {name=l430 lab=GND}
T {minimum hv inverter} 1050 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=Pselect l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=Nselect l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1380 1400 1380 1500 {lab=select_reference}
N 1170 1470 1380 1470 {lab=select_reference}
N 1420 1430 1420 1470 {lab=select_ss}
C {lab_pin.sym} 1420 1450 0 1 {name=l434 lab=select_ss}
C {lab_pin.sym} 1420 1370 0 1 {name=l435 lab=VIN}
C {lab_pin.sym} 1420 1400 0 1 {name=l436 lab=VIN}
C {lab_pin.sym} 1420 1500 0 1 {name=l437 lab=GND}
C {lab_pin.sym} 1420 1530 0 1 {name=l438 lab=GND}
T {minimum hv inverter} 1380 1560 0 0 0.15 0.15 {}

T {reference switch} 1700 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1350 0 0 {name=Nreference_ss l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 1350 0 0 {name=l439 lab=select_ss}
C {lab_pin.sym} 1720 1320 0 1 {name=l440 lab=ss}
C {lab_pin.sym} 1720 1350 0 1 {name=l441 lab=GND}
N 1720 1380 1720 1520 {lab=reference}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1350 0 1 {name=Nreference_vref l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1350 0 1 {name=l442 lab=select_reference}
C {lab_pin.sym} 1880 1320 0 0 {name=l443 lab=VREF}
C {lab_pin.sym} 1880 1350 0 0 {name=l444 lab=GND}
N 1880 1380 1880 1400 {lab=vref_switched}
C {sg13g2_pr/rppd.sym} 1880 1460 0 0 {name=Rsmooth w=0.5u l=98.0u b=15 m=1 model=rppd body=GND spiceprefix=X}
N 1880 1400 1880 1430 {lab=vref_switched}
N 1880 1490 1880 1520 {lab=reference}
N 1720 1520 1880 1520 {lab=reference}
T {800 kohm, as Rfilter} 1900 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=Cref model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
N 1800 1520 1800 1570 {lab=reference}
C {lab_pin.sym} 1800 1630 0 0 {name=l453 lab=GND}
T {1.5 pF, with Mref's gate about 1.5 us} 1830 1610 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 1450 0 0 {name=l445 lab=reference}
T {the gate carries no dc, so switch and resistor add no error} 1700 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2050 1550 0 0 {name=Cwire_reference model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2050 1520 0 0 {name=l446 lab=reference}
C {lab_pin.sym} 2050 1580 0 0 {name=l447 lab=GND}
T {route to the amplifier} 2080 1540 0 0 0.15 0.15 {}
C {lab_wire.sym} 270 -615 0 0 {name=lw1 sig_type=std_logic lab=ramp_source}
C {lab_wire.sym} 270 -745 0 0 {name=lw2 sig_type=std_logic lab=ramp_enabled}
C {lab_wire.sym} 200 885 0 0 {name=lw3 sig_type=std_logic lab=track_foot}
C {lab_wire.sym} 1170 590 0 0 {name=lw4 sig_type=std_logic lab=track_pull}
C {lab_wire.sym} 1100 765 0 0 {name=lw5 sig_type=std_logic lab=track_stack}
