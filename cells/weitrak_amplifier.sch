v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Symmetrical current-mirror OTA, lv pair behind an hv tail, lv mirrors 1:4 under hv cascodes} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VIN}
C {ipin.sym} -800 -660 0 0 {name=p2 lab=VREF}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=ss}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=fb}
C {iopin.sym} -800 -540 0 0 {name=p5 lab=ibias_amp}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=en_on}
C {opin.sym} -800 -460 0 0 {name=p7 lab=gate}
C {iopin.sym} -800 -420 0 0 {name=p8 lab=GND}

C {sg13g2_pr/sg13_hv_pmos.sym} -300 -550 0 0 {name=Msource_out l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=33.4p ad=30.4p ps=186.7u pd=166.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 -550 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -280 -580 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} -280 -550 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} -280 -520 0 1 {name=l4 lab=gate}
T {matches Mmirror} -260 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 150 -550 0 0 {name=Mtail l=2u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X as=5.92p ad=5.92p ps=34.96u pd=34.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 130 -550 0 0 {name=l5 lab=ibias_amp}
C {lab_pin.sym} 170 -580 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 170 -550 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 170 -520 0 1 {name=l8 lab=common_source}
T {7 units of Mbias for 14 uA, long for output resistance} 190 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -550 0 0 {name=Mmirror l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=33.4p ad=30.4p ps=186.7u pd=166.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -550 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 820 -580 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 820 -550 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 820 -520 0 1 {name=l12 lab=mirror}
T {320 um2 for matching, low overdrive for gate swing} 840 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -550 0 0 {name=Mbias l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 -550 0 0 {name=l13 lab=ibias_amp}
C {lab_pin.sym} 1120 -580 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 1120 -550 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 1120 -520 0 1 {name=l16 lab=ibias_amp}
T {2 uA diode, unit of the tail mirror} 1140 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -550 0 0 {name=Mcascode_source l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1330 -550 0 0 {name=l17 lab=ibias_amp}
C {lab_pin.sym} 1370 -580 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 1370 -550 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 1370 -520 0 1 {name=l20 lab=cascode_bias}
T {one unit, 2 uA into the replica} 1390 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -550 0 0 {name=Mdisable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1630 -550 0 0 {name=l21 lab=en_on}
C {lab_pin.sym} 1670 -580 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 1670 -550 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 1670 -520 0 1 {name=l24 lab=ibias_amp}
T {minimum switch, holds the mirror off while disabled} 1690 -620 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mfb l=0.5u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=27.3p ad=22.8p ps=153.64u pd=123.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -300 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 20 -330 0 1 {name=l26 lab=common_source}
C {lab_pin.sym} 20 -300 0 1 {name=l27 lab=common_source}
C {lab_pin.sym} 20 -270 0 1 {name=l28 lab=drain_fb}
T {deep weak inversion for gm/Id at -40 C, four units of 30 um} -120 -380 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mref l=0.5u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=27.3p ad=22.8p ps=153.64u pd=123.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -300 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 320 -330 0 1 {name=l30 lab=common_source}
C {lab_pin.sym} 320 -300 0 1 {name=l31 lab=common_source}
C {lab_pin.sym} 320 -270 0 1 {name=l32 lab=drain_ref}
T {matches Mfb} 240 -380 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mss l=0.5u w=150u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=33p ad=28.5p ps=184.4u pd=153.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -300 0 0 {name=l33 lab=ss}
C {lab_pin.sym} 520 -330 0 1 {name=l34 lab=common_source}
C {lab_pin.sym} 520 -300 0 1 {name=l35 lab=common_source}
C {lab_pin.sym} 520 -270 0 1 {name=l36 lab=drain_ref}
T {1.25 x Mfb in five units, rests the gate high at ss = fb = 0} 440 -380 0 0 0.15 0.15 {}
N 320 -270 320 -200 {lab=drain_ref}
N 320 -200 320 120 {lab=drain_ref}
N 320 -200 520 -200 {lab=drain_ref}
N 520 -270 520 -200 {lab=drain_ref}
N 20 -270 20 120 {lab=drain_fb}

C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=Mcascode_out l=1u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=25.48p ad=21.28p ps=143.6u pd=115u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 -100 0 0 {name=l37 lab=cascode_bias}
C {lab_pin.sym} -280 -130 0 1 {name=l38 lab=gate}
C {lab_pin.sym} -280 -100 0 1 {name=l39 lab=GND}
C {lab_pin.sym} -280 -70 0 1 {name=l40 lab=sink_out}
T {hv, takes the gate swing off Msink_out, wide to run near weak inversion with 0.1 V across it} -260 -60 0 0 0.15 0.15 {}
N -280 -520 -280 -130 {lab=gate}
N -280 -70 -280 120 {lab=sink_out}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=Mcascode_mirror l=1u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=25.48p ad=21.28p ps=143.6u pd=115u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=cascode_bias}
C {lab_pin.sym} 820 -130 0 1 {name=l42 lab=mirror}
C {lab_pin.sym} 820 -100 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 820 -70 0 1 {name=l44 lab=sink_mirror}
T {matches Mcascode_out} 840 -60 0 0 0.15 0.15 {}
N 820 -520 820 -130 {lab=mirror}
N 820 -70 820 120 {lab=sink_mirror}

C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -300 0 0 {name=Mcascode_diode l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1330 -300 0 0 {name=l45 lab=cascode_bias}
C {lab_pin.sym} 1370 -330 0 1 {name=l46 lab=cascode_bias}
C {lab_pin.sym} 1370 -300 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1370 -270 0 1 {name=l48 lab=cascode_foot}
T {1/14 of a cascode at 1/14 of its current, equal density} 1390 -260 0 0 0.15 0.15 {}
N 1370 -520 1370 -330 {lab=cascode_bias}
N 1370 -270 1370 -130 {lab=cascode_foot}

C {sg13g2_pr/rppd.sym} 1370 -100 0 0 {name=Rcascode_foot w=0.5e-6 l=30e-6 b=7 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1370 -70 0 1 {name=l52 lab=GND}
T {125 kohm of rppd, the bias core's kind, so the sinks sit near 7 UT at every corner} 1390 -120 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=Msink_out l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=33.4p ad=30.4p ps=186.7u pd=166.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 150 0 0 {name=l53 lab=drain_fb}
C {lab_pin.sym} -280 120 0 1 {name=l54 lab=sink_out}
C {lab_pin.sym} -280 150 0 1 {name=l55 lab=GND}
C {lab_pin.sym} -280 180 0 1 {name=l56 lab=GND}
T {4 x Mload_fb for B = 4} -260 190 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mload_fb l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 150 0 0 {name=l57 lab=drain_fb}
C {lab_pin.sym} 20 120 0 1 {name=l58 lab=drain_fb}
C {lab_pin.sym} 20 150 0 1 {name=l59 lab=GND}
C {lab_pin.sym} 20 180 0 1 {name=l60 lab=GND}
T {80 um2, weak inversion keeps the pair out of triode at zero input} -100 220 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Mload_ref l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 150 0 0 {name=l61 lab=drain_ref}
C {lab_pin.sym} 320 120 0 1 {name=l62 lab=drain_ref}
C {lab_pin.sym} 320 150 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 320 180 0 1 {name=l64 lab=GND}
T {matches Mload_fb} 340 190 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=Msink_mirror l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=33.4p ad=30.4p ps=186.7u pd=166.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 150 0 0 {name=l65 lab=drain_ref}
C {lab_pin.sym} 820 120 0 1 {name=l66 lab=sink_mirror}
C {lab_pin.sym} 820 150 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 820 180 0 1 {name=l68 lab=GND}
T {4 x Mload_ref for B = 4} 840 190 0 0 0.15 0.15 {}
