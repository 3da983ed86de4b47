v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT beta multiplier in weak inversion, cascode bias, start-up injector, power-down switches, ready flag and sink outputs} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VIN}
C {ipin.sym} -800 -660 0 0 {name=p2 lab=en_on}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=en_off}
C {opin.sym} -800 -580 0 0 {name=p4 lab=ready}
C {iopin.sym} -800 -540 0 0 {name=p5 lab=ibias_amp}
C {iopin.sym} -800 -460 0 0 {name=p7 lab=ibias_ss}
C {iopin.sym} -800 -420 0 0 {name=p8 lab=ibias_enable}
C {iopin.sym} -800 -380 0 0 {name=p9 lab=GND}

T {beta multiplier core} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 1 {name=Pcore_diode l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -580 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -520 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=pbias}
T {low VSG leaves room at 1.5 V} -260 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -550 0 0 {name=Pcore_mirror l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -550 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 320 -580 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 320 -550 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 320 -520 0 1 {name=l8 lab=nbias}
T {matches the diode} 340 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=Cpbias_follow model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} -200 -370 0 0 {name=l10 lab=pbias}
T {holds the pmos copies off while VIN ramps} -420 -330 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -150 -250 0 0 {name=Mcore_wide1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -170 -250 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} -130 -280 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} -130 -250 0 1 {name=l13 lab=GND}
C {lab_pin.sym} -130 -220 0 1 {name=l14 lab=degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 -250 0 0 {name=Mcore_wide2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -70 -250 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} -30 -280 0 1 {name=l16 lab=pbias}
C {lab_pin.sym} -30 -250 0 1 {name=l17 lab=GND}
C {lab_pin.sym} -30 -220 0 1 {name=l18 lab=degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -250 0 0 {name=Mcore_wide3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 30 -250 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 70 -280 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 70 -250 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 70 -220 0 1 {name=l22 lab=degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -250 0 0 {name=Mcore_wide4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 130 -250 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 170 -280 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 170 -250 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 170 -220 0 1 {name=l26 lab=degenerate}
T {four units of the diode, ratio 4, under the pmos diode} -170 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rcore w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l27 lab=degenerate}
C {lab_pin.sym} 0 -70 0 0 {name=l28 lab=GND}
T {sets 0.5 uA from n UT ln 4} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 1 {name=Mcore_diode l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -250 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 280 -280 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 280 -250 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 280 -220 0 0 {name=l32 lab=GND}
T {unit, weak inversion at 0.5 uA} 340 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 -250 0 0 {name=Cwire_nbias model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 450 -280 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 450 -220 0 0 {name=l34 lab=GND}
T {sink gate route} 480 -260 0 0 0.15 0.15 {}


T {cascode gate} 800 -1500 0 0 0.3 0.3 {}
T {The feed is a long pmos on en_off and not a copy of pbias, so the gate level takes no part in the core's loop. A level drawn from the core gave the loop a second, dead operating point, and Newton found it at -40 C.} 800 -1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1350 0 0 {name=Pcascode_feed l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -1350 0 0 {name=l206 lab=en_off}
C {lab_pin.sym} 820 -1380 0 1 {name=l207 lab=VIN}
C {lab_pin.sym} 820 -1350 0 1 {name=l208 lab=VIN}
C {lab_pin.sym} 820 -1320 0 1 {name=l209 lab=cascode_gate}
T {50 nA at 1.5 V, 0.7 uA at 3.6 V} 840 -1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1200 0 0 {name=Ncascode_level l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -1200 0 0 {name=l210 lab=cascode_gate}
C {lab_pin.sym} 820 -1230 0 1 {name=l211 lab=cascode_gate}
C {lab_pin.sym} 820 -1200 0 1 {name=l212 lab=GND}
C {lab_pin.sym} 820 -1170 0 1 {name=l213 lab=cascode_foot}
T {lv, under 0.4 V across it, keeps the sink's drain 0.14 V up at 85 C and 1.5 V} 840 -1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1080 0 0 {name=Ncascode_foot l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -1080 0 0 {name=l214 lab=cascode_foot}
C {lab_pin.sym} 820 -1110 0 1 {name=l215 lab=cascode_foot}
C {lab_pin.sym} 820 -1080 0 1 {name=l216 lab=GND}
C {lab_pin.sym} 820 -1050 0 1 {name=l217 lab=GND}
T {long, lifts the level at 85 C and low VIN} 840 -1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -1200 0 0 {name=Cwire_cascode_gate model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1100 -1230 0 0 {name=l218 lab=cascode_gate}
C {lab_pin.sym} 1100 -1170 0 0 {name=l219 lab=GND}
T {cascode gate route} 1130 -1210 0 0 0.15 0.15 {}

T {power down} 800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -550 0 0 {name=Pdown l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -550 0 0 {name=l35 lab=en_on}
C {lab_pin.sym} 820 -580 0 1 {name=l36 lab=VIN}
C {lab_pin.sym} 820 -550 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 820 -520 0 1 {name=l38 lab=pbias}
T {switch, leakage only} 840 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=Ndown l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -250 0 0 {name=l39 lab=en_off}
C {lab_pin.sym} 820 -280 0 1 {name=l40 lab=nbias}
C {lab_pin.sym} 820 -250 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 820 -220 0 1 {name=l42 lab=GND}
T {switch, leakage only} 840 -300 0 0 0.15 0.15 {}

T {start-up} 1200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -550 0 0 {name=Pinject l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 -550 0 0 {name=l59 lab=en_off}
C {lab_pin.sym} 1720 -580 0 1 {name=l60 lab=VIN}
C {lab_pin.sym} 1720 -550 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1720 -520 0 1 {name=l62 lab=start_drive}
T {long, well under the limiter's current at every corner. On whenever EN is high, because switching it as ready rose kicked start_drive above VIN.} 1740 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=Nstart_limit l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -520 1720 -430 {lab=start_drive}
C {lab_pin.sym} 1680 -400 0 0 {name=l123 lab=nbias}
C {lab_pin.sym} 1720 -400 0 1 {name=l124 lab=GND}
C {lab_pin.sym} 1720 -370 0 1 {name=l125 lab=GND}
T {two core units, takes the injector's current once the core runs} 1740 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1850 -550 0 0 {name=Cwire_start_drive model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1850 -580 0 0 {name=l230 lab=start_drive}
C {lab_pin.sym} 1850 -520 0 0 {name=l231 lab=GND}
T {route to the follower} 1880 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=Nstart_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 -400 0 0 {name=l232 lab=en_off}
C {lab_pin.sym} 1420 -430 0 1 {name=l233 lab=start_drive}
C {lab_pin.sym} 1420 -400 0 1 {name=l234 lab=GND}
C {lab_pin.sym} 1420 -370 0 1 {name=l235 lab=GND}
T {holds start_drive low while EN is low, against the kick as Pinject turns off} 1200 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -400 0 0 {name=Nstart_push l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1930 -400 0 0 {name=l126 lab=start_drive}
C {lab_pin.sym} 1970 -430 0 1 {name=l127 lab=VIN}
C {lab_pin.sym} 1970 -400 0 1 {name=l128 lab=GND}
C {lab_pin.sym} 1970 -370 0 1 {name=l129 lab=nbias}
T {follower into nbias, long so the core does not overshoot at 3.6 V} 1990 -450 0 0 0.15 0.15 {}
T {The injector lifts nbias and not pbias, so its current never passes through Pcore_diode into the ready copy.} 1200 -250 0 0 0.15 0.15 {}

T {ready at half the final core current} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=Pready l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 250 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 20 220 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 20 280 0 1 {name=l66 lab=ready_sense}
T {quarter copy of the wide leg} 40 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 400 0 0 {name=Mready_wide1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -170 400 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} -130 370 0 1 {name=l135 lab=ready_sense}
C {lab_pin.sym} -130 400 0 1 {name=l136 lab=GND}
C {lab_pin.sym} -130 430 0 1 {name=l137 lab=ready_degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 400 0 0 {name=Mready_wide2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -70 400 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} -30 370 0 1 {name=l139 lab=ready_sense}
C {lab_pin.sym} -30 400 0 1 {name=l140 lab=GND}
C {lab_pin.sym} -30 430 0 1 {name=l141 lab=ready_degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 400 0 0 {name=Mready_wide3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 30 400 0 0 {name=l142 lab=nbias}
C {lab_pin.sym} 70 370 0 1 {name=l143 lab=ready_sense}
C {lab_pin.sym} 70 400 0 1 {name=l144 lab=GND}
C {lab_pin.sym} 70 430 0 1 {name=l145 lab=ready_degenerate}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=Mready_wide4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 130 400 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 170 370 0 1 {name=l147 lab=ready_sense}
C {lab_pin.sym} 170 400 0 1 {name=l148 lab=GND}
C {lab_pin.sym} 170 430 0 1 {name=l149 lab=ready_degenerate}
T {the core's four units over 12 Rcore: they sink more than the quarter copy below half the final core current and 0.74 of it at the final current, so the copy may lose a quarter before ready stalls} -300 470 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 570 0 0 {name=l83 lab=ready_degenerate}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=Rready1 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 600 0 0 {name=Rready2 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 600 0 0 {name=Rready3 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 600 0 0 {name=Rready4 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -60 600 0 0 {name=Rready5 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rready6 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 760 0 0 {name=Rready7 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 760 0 0 {name=Rready8 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 760 0 0 {name=Rready9 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 760 0 0 {name=Rready10 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -60 760 0 0 {name=Rready11 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=Rready12 w=1u l=93.0u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} -300 630 0 0 {name=l150 lab=ready_chain1}
C {lab_pin.sym} -240 570 0 0 {name=l151 lab=ready_chain1}
C {lab_pin.sym} -240 630 0 0 {name=l152 lab=ready_chain2}
C {lab_pin.sym} -180 570 0 0 {name=l153 lab=ready_chain2}
C {lab_pin.sym} -180 630 0 0 {name=l154 lab=ready_chain3}
C {lab_pin.sym} -120 570 0 0 {name=l155 lab=ready_chain3}
C {lab_pin.sym} -120 630 0 0 {name=l156 lab=ready_chain4}
C {lab_pin.sym} -60 570 0 0 {name=l157 lab=ready_chain4}
C {lab_pin.sym} -60 630 0 0 {name=l158 lab=ready_chain5}
C {lab_pin.sym} 0 570 0 0 {name=l159 lab=ready_chain5}
C {lab_pin.sym} 0 630 0 0 {name=l160 lab=ready_chain6}
C {lab_pin.sym} -300 730 0 0 {name=l161 lab=ready_chain6}
C {lab_pin.sym} -300 790 0 0 {name=l162 lab=ready_chain7}
C {lab_pin.sym} -240 730 0 0 {name=l163 lab=ready_chain7}
C {lab_pin.sym} -240 790 0 0 {name=l164 lab=ready_chain8}
C {lab_pin.sym} -180 730 0 0 {name=l165 lab=ready_chain8}
C {lab_pin.sym} -180 790 0 0 {name=l166 lab=ready_chain9}
C {lab_pin.sym} -120 730 0 0 {name=l167 lab=ready_chain9}
C {lab_pin.sym} -120 790 0 0 {name=l168 lab=ready_chain10}
C {lab_pin.sym} -60 730 0 0 {name=l169 lab=ready_chain10}
C {lab_pin.sym} -60 790 0 0 {name=l170 lab=ready_chain11}
C {lab_pin.sym} 0 730 0 0 {name=l171 lab=ready_chain11}
C {lab_pin.sym} 0 790 0 0 {name=l172 lab=GND}
T {twelve units of Rcore} -300 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Nready_reset l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 400 0 0 {name=l87 lab=en_off}
C {lab_pin.sym} 420 370 0 1 {name=l88 lab=ready_sense}
C {lab_pin.sym} 420 400 0 1 {name=l89 lab=GND}
C {lab_pin.sym} 420 430 0 1 {name=l90 lab=GND}
T {holds ready low when off} 440 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 250 0 0 {name=Pready_sense l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 250 0 0 {name=l91 lab=ready_sense}
C {lab_pin.sym} 720 220 0 1 {name=l92 lab=VIN}
C {lab_pin.sym} 720 250 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 720 280 0 1 {name=l94 lab=ready_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=Nready_sense l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 400 0 0 {name=l95 lab=ready_sense}
C {lab_pin.sym} 720 370 0 1 {name=l96 lab=ready_b}
C {lab_pin.sym} 720 400 0 1 {name=l97 lab=GND}
C {lab_pin.sym} 720 430 0 1 {name=l98 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 250 0 0 {name=Pready_out l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 250 0 0 {name=l99 lab=ready_b}
C {lab_pin.sym} 970 220 0 1 {name=l100 lab=VIN}
C {lab_pin.sym} 970 250 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 970 280 0 1 {name=l102 lab=ready}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 400 0 0 {name=Nready_out l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 400 0 0 {name=l103 lab=ready_b}
C {lab_pin.sym} 970 370 0 1 {name=l104 lab=ready}
C {lab_pin.sym} 970 400 0 1 {name=l105 lab=GND}
C {lab_pin.sym} 970 430 0 1 {name=l106 lab=GND}
T {first inverter skewed low, so ready_sense need not climb to VIN / 2} 700 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 400 0 0 {name=Cwire_ready model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 370 0 0 {name=l190 lab=ready}
C {lab_pin.sym} 1050 430 0 0 {name=l191 lab=GND}
T {route to the enable cell} 1080 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 250 0 0 {name=Cwire_ready_b model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 220 0 0 {name=l192 lab=ready_b}
C {lab_pin.sym} 1050 280 0 0 {name=l193 lab=GND}
T {wire load of the hold loop} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=Pready_hold l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 250 0 0 {name=l180 lab=ready_b}
C {lab_pin.sym} 420 220 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} 420 250 0 1 {name=l182 lab=VIN}
C {lab_pin.sym} 420 280 0 1 {name=l183 lab=ready_sense}
T {A weak hold makes ready snap once tripped. A strong one kicked nbias through the sink's drain overlap and the core read twice its final current as ready rose.} 400 150 0 0 0.15 0.15 {}

T {sink outputs, units of the core diode} 1200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Msink_amp l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=18.2p ad=15.2p ps=103.6u pd=83.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 300 0 0 {name=l107 lab=nbias}
C {lab_pin.sym} 1220 270 0 1 {name=l108 lab=ibias_amp}
C {lab_pin.sym} 1220 300 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 1220 330 0 1 {name=l110 lab=GND}
T {four units, 2 uA} 1180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=Msink_ss l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 300 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 1720 270 0 1 {name=l116 lab=sink_ss_drain}
C {lab_pin.sym} 1720 300 0 1 {name=l117 lab=GND}
C {lab_pin.sym} 1720 330 0 1 {name=l118 lab=GND}
T {one unit, 0.5 uA} 1680 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=Ncascode_ss l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 150 0 0 {name=l220 lab=cascode_gate}
C {lab_pin.sym} 1720 120 0 1 {name=l221 lab=ibias_ss}
C {lab_pin.sym} 1720 150 0 1 {name=l222 lab=GND}
C {lab_pin.sym} 1720 180 0 1 {name=l223 lab=sink_ss_drain}
T {fixes the sink's drain, so only the core's own drift with VIN reaches the ramp} 1740 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 300 0 0 {name=Msink_enable l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1930 300 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 1970 270 0 1 {name=l120 lab=ibias_enable}
C {lab_pin.sym} 1970 300 0 1 {name=l121 lab=GND}
C {lab_pin.sym} 1970 330 0 1 {name=l122 lab=GND}
T {half unit, 0.25 uA} 1930 350 0 0 0.15 0.15 {}
