v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable: EN detector, VIN-valid and VREF-valid comparators and the run gate, all hv from VIN} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VIN}
C {ipin.sym} -800 -660 0 0 {name=p2 lab=EN}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=VREF}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=ready}
C {opin.sym} -800 -540 0 0 {name=p5 lab=en_on}
C {opin.sym} -800 -500 0 0 {name=p6 lab=en_off}
C {opin.sym} -800 -460 0 0 {name=p7 lab=run}
C {opin.sym} -800 -420 0 0 {name=p8 lab=run_b}
C {iopin.sym} -800 -380 0 0 {name=p9 lab=ibias_enable}
C {iopin.sym} -800 -340 0 0 {name=p10 lab=GND}

T {EN input: two EN-driven currents compared, so the trip follows neither VIN nor temperature} -300 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 1 {name=Pen_diode l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -630 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=en_reference}
N -20 -570 -20 -520 {lab=en_reference}
C {lab_pin.sym} -20 -545 0 0 {name=l4 lab=en_reference}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -490 0 0 {name=Nen_reference l=24u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -490 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -20 -490 0 1 {name=l6 lab=GND}
C {sg13g2_pr/rhigh.sym} -20 -400 0 0 {name=Ren w=0.5u l=60u b=8 m=1 model=rhigh body=GND spiceprefix=X}
N -20 -460 -20 -430 {lab=en_degenerate}
C {lab_pin.sym} -20 -370 0 0 {name=l7 lab=GND}
C {sg13g2_pr/cap_cpara.sym} -150 -430 0 0 {name=Cwire_degenerate model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -150 -460 0 0 {name=l338 lab=en_degenerate}
C {lab_pin.sym} -150 -400 0 0 {name=l339 lab=GND}
C {lab_pin.sym} -20 -445 0 1 {name=l340 lab=en_degenerate}
T {route to Ren; the bare rhigh terminal stalled transients as EN fell} -300 -470 0 0 0.15 0.15 {}
T {eight units of Nen_input over 1.6 Mohm: the input sinks more than this leg once EN passes about 0.75 V, at 0.08 to 0.3 uA} -300 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -600 0 0 {name=Pen_mirror l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -600 0 0 {name=l8 lab=en_reference}
C {lab_pin.sym} 270 -630 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 270 -600 0 1 {name=l10 lab=VIN}
N 270 -570 270 -520 {lab=en_sense}
C {lab_pin.sym} 270 -545 0 1 {name=l11 lab=en_sense}
T {matches the diode} 290 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -490 0 0 {name=Nen_input l=24u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 230 -490 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 270 -490 0 1 {name=l13 lab=GND}
C {lab_pin.sym} 270 -460 0 1 {name=l14 lab=GND}
T {long, in moderate inversion at the trip, where its drift over temperature cancels} 290 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -600 0 0 {name=Pen_hysteresis l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 -600 0 0 {name=l15 lab=en_reference}
C {lab_pin.sym} 470 -630 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 470 -600 0 1 {name=l17 lab=VIN}
N 470 -570 470 -530 {lab=en_hysteresis}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -500 0 0 {name=Pen_release l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 -500 0 0 {name=l18 lab=en_on}
C {lab_pin.sym} 470 -500 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 470 -470 0 1 {name=l20 lab=en_sense}
T {a quarter copy more pull-up while off raises the on trip} 490 -560 0 0 0.15 0.15 {}
T {fast off while running} 1000 -1100 0 0 0.3 0.3 {}
T {With EN driven quickly to its low level, the compared currents collapse to femtoamperes before en_sense has risen, and at -40 C the regulator stayed on for tens of microseconds. While running, a biased leg senses EN below about 0.65 V and pulls en_sense up at once.} 1000 -1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -950 0 0 {name=Poff_load l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -950 0 0 {name=l301 lab=ibias_enable}
C {lab_pin.sym} 1020 -980 0 1 {name=l302 lab=VIN}
C {lab_pin.sym} 1020 -950 0 1 {name=l303 lab=VIN}
N 1020 -920 1020 -880 {lab=en_low_sense}
C {lab_pin.sym} 1020 -900 0 1 {name=l323 lab=en_low_sense}
T {one unit, 0.125 uA} 1040 -990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -850 0 0 {name=Noff_sense l=24u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -850 0 0 {name=l304 lab=EN}
C {lab_pin.sym} 1020 -850 0 1 {name=l305 lab=GND}
C {lab_pin.sym} 1020 -820 0 1 {name=l306 lab=GND}
T {eight units of Nen_input: trips 60 to 100 mV under the on trip} 1040 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -850 0 0 {name=Noff_reset l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1230 -850 0 0 {name=l307 lab=en_off}
C {lab_pin.sym} 1270 -880 0 1 {name=l308 lab=en_low_sense}
C {lab_pin.sym} 1270 -850 0 1 {name=l309 lab=GND}
C {lab_pin.sym} 1270 -820 0 1 {name=l310 lab=GND}
T {no floating gate while off} 1290 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -950 0 0 {name=Poff_invert l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -850 0 0 {name=Noff_invert l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 -950 1480 -850 {lab=en_low_sense}
N 1520 -920 1520 -880 {lab=en_force_b}
C {lab_pin.sym} 1480 -900 0 0 {name=l311 lab=en_low_sense}
C {lab_pin.sym} 1520 -900 0 1 {name=l312 lab=en_force_b}
C {lab_pin.sym} 1520 -980 0 1 {name=l313 lab=VIN}
C {lab_pin.sym} 1520 -950 0 1 {name=l314 lab=VIN}
C {lab_pin.sym} 1520 -850 0 1 {name=l315 lab=GND}
C {lab_pin.sym} 1520 -820 0 1 {name=l316 lab=GND}
T {minimum hv inverter} 1480 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -950 0 0 {name=Pen_force_enable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1730 -950 0 0 {name=l317 lab=en_off}
C {lab_pin.sym} 1770 -980 0 1 {name=l318 lab=VIN}
C {lab_pin.sym} 1770 -950 0 1 {name=l319 lab=VIN}
N 1770 -920 1770 -880 {lab=en_force_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -850 0 0 {name=Pen_force l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1730 -850 0 0 {name=l320 lab=en_force_b}
C {lab_pin.sym} 1770 -850 0 1 {name=l321 lab=VIN}
C {lab_pin.sym} 1770 -820 0 1 {name=l322 lab=en_sense}
T {pulls en_sense up, only while en_on is high} 1790 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2050 -950 0 0 {name=Cwire_low_sense model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2050 -980 0 0 {name=l330 lab=en_low_sense}
C {lab_pin.sym} 2050 -920 0 0 {name=l331 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2200 -950 0 0 {name=Cwire_force model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -980 0 0 {name=l332 lab=en_force_b}
C {lab_pin.sym} 2200 -920 0 0 {name=l333 lab=GND}
T {wire loads of the fast-off leg, whose nodes would otherwise carry only junctions} 2050 -880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=Cen_follow model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l214 lab=VIN}
C {lab_pin.sym} -200 -370 0 0 {name=l215 lab=en_sense}
T {keeps en_sense at VIN while VIN ramps with EN low} -420 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -460 0 0 {name=Pen_on l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -360 0 0 {name=Nen_on l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 530 -460 530 -360 {lab=en_sense}
N 570 -430 570 -390 {lab=en_on}
C {lab_pin.sym} 530 -410 0 0 {name=l200 lab=en_sense}
C {lab_pin.sym} 570 -410 0 1 {name=l201 lab=en_on}
C {lab_pin.sym} 570 -490 0 1 {name=l202 lab=VIN}
C {lab_pin.sym} 570 -460 0 1 {name=l203 lab=VIN}
C {lab_pin.sym} 570 -360 0 1 {name=l204 lab=GND}
C {lab_pin.sym} 570 -330 0 1 {name=l205 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=Pen_off l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -360 0 0 {name=Nen_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 -460 780 -360 {lab=en_on}
N 820 -430 820 -390 {lab=en_off}
C {lab_pin.sym} 780 -410 0 0 {name=l206 lab=en_on}
C {lab_pin.sym} 820 -410 0 1 {name=l207 lab=en_off}
C {lab_pin.sym} 820 -490 0 1 {name=l208 lab=VIN}
C {lab_pin.sym} 820 -460 0 1 {name=l209 lab=VIN}
C {lab_pin.sym} 820 -360 0 1 {name=l210 lab=GND}
C {lab_pin.sym} 820 -330 0 1 {name=l211 lab=GND}
T {two minimum hv inverters} 550 -300 0 0 0.15 0.15 {}

T {comparator bias} 1200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -550 0 1 {name=Pbias_diode l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -580 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} 1180 -550 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 1180 -520 0 0 {name=l30 lab=ibias_enable}
C {lab_pin.sym} 1220 -550 0 1 {name=l31 lab=ibias_enable}
T {two units, 0.25 uA from the bias sink} 1050 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -550 0 0 {name=Pbias_disable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1430 -550 0 0 {name=l32 lab=en_on}
C {lab_pin.sym} 1470 -580 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1470 -550 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 1470 -520 0 1 {name=l35 lab=ibias_enable}
T {switch, leakage only} 1490 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -550 0 0 {name=Cbias_follow model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -580 0 0 {name=l36 lab=VIN}
C {lab_pin.sym} 1700 -520 0 0 {name=l37 lab=ibias_enable}
T {holds the loads off while VIN ramps} 1740 -560 0 0 0.15 0.15 {}

T {VIN valid, VIN / 2.7 above VREF} -300 -150 0 0 0.3 0.3 {}
T {165 kohm units, 17 above the tap and 10 below} -300 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 -70 0 0 {name=l38 lab=VIN}
C {sg13g2_pr/rppd.sym} -200 -40 0 0 {name=Rdivider_top1 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 20 0 0 {name=Rdivider_top2 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=Rdivider_top3 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=Rdivider_top4 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=Rdivider_top5 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 260 0 0 {name=Rdivider_top6 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 320 0 0 {name=Rdivider_top7 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 380 0 0 {name=Rdivider_top8 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 440 0 0 {name=Rdivider_top9 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 500 0 0 {name=Rdivider_top10 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 560 0 0 {name=Rdivider_top11 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 620 0 0 {name=Rdivider_top12 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 680 0 0 {name=Rdivider_top13 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 740 0 0 {name=Rdivider_top14 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 800 0 0 {name=Rdivider_top15 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 860 0 0 {name=Rdivider_top16 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 920 0 0 {name=Rdivider_top17 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} -200 950 0 0 {name=l39 lab=vin_tap}
C {lab_pin.sym} -50 -70 0 0 {name=l40 lab=vin_tap}
C {sg13g2_pr/rppd.sym} -50 -40 0 0 {name=Rdivider_bottom1 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 20 0 0 {name=Rdivider_bottom2 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 80 0 0 {name=Rdivider_bottom3 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 140 0 0 {name=Rdivider_bottom4 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 200 0 0 {name=Rdivider_bottom5 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 260 0 0 {name=Rdivider_bottom6 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 320 0 0 {name=Rdivider_bottom7 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 380 0 0 {name=Rdivider_bottom8 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 440 0 0 {name=Rdivider_bottom9 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} -50 500 0 0 {name=Rdivider_bottom10 w=0.5u l=80u b=3 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -70 610 0 0 {name=Ndivider_switch l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -50 530 -50 580 {lab=divider_bottom}
C {lab_pin.sym} -90 610 0 0 {name=l41 lab=en_on}
C {lab_pin.sym} -50 610 0 1 {name=l42 lab=GND}
C {lab_pin.sym} -50 640 0 1 {name=l43 lab=GND}
T {cuts the divider when off} -30 660 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -50 0 0 {name=Pvin_tail l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -50 0 0 {name=l44 lab=ibias_enable}
C {lab_pin.sym} 320 -80 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 320 -50 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} 320 -20 0 1 {name=l47 lab=vin_common}
T {one unit, 0.125 uA} 340 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Pvin_tap l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 100 0 0 {name=l48 lab=vin_tap}
C {lab_pin.sym} 220 70 0 1 {name=l49 lab=vin_common}
C {lab_pin.sym} 220 100 0 1 {name=l50 lab=vin_common}
C {lab_pin.sym} 220 130 0 1 {name=l51 lab=vin_mirror}
T {hv, the tap reaches 1.33 V} 80 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 100 0 1 {name=Pvin_reference l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 100 0 1 {name=l52 lab=VREF}
C {lab_pin.sym} 430 70 0 0 {name=l53 lab=vin_common}
C {lab_pin.sym} 430 100 0 0 {name=l54 lab=vin_common}
C {lab_pin.sym} 430 130 0 0 {name=l55 lab=vin_compare}
T {gate input, no DC from VREF} 490 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 1 {name=Nvin_mirror_diode l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 250 0 1 {name=l56 lab=vin_mirror}
C {lab_pin.sym} 180 220 0 0 {name=l57 lab=vin_mirror}
C {lab_pin.sym} 180 250 0 0 {name=l58 lab=GND}
C {lab_pin.sym} 180 280 0 0 {name=l59 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 250 0 0 {name=Nvin_mirror l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 250 0 0 {name=l60 lab=vin_mirror}
C {lab_pin.sym} 470 220 0 1 {name=l61 lab=vin_compare}
C {lab_pin.sym} 470 250 0 1 {name=l62 lab=GND}
C {lab_pin.sym} 470 280 0 1 {name=l63 lab=GND}
T {mirror load, long for matching} 250 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 250 0 0 {name=Nvin_compare_reset l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 250 0 0 {name=l64 lab=ready_b}
C {lab_pin.sym} 670 220 0 1 {name=l65 lab=vin_compare}
C {lab_pin.sym} 670 250 0 1 {name=l66 lab=GND}
C {lab_pin.sym} 670 280 0 1 {name=l67 lab=GND}
T {holds the output low until the bias is ready, so the mirror is set up before the comparator decides} 690 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=Pvin_load l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 100 0 0 {name=l68 lab=ibias_enable}
C {lab_pin.sym} 920 70 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 920 100 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 920 130 0 1 {name=l71 lab=vin_low}
T {one unit, 0.125 uA} 940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=Nvin_gain l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 250 0 0 {name=l72 lab=vin_compare}
C {lab_pin.sym} 920 220 0 1 {name=l73 lab=vin_low}
C {lab_pin.sym} 920 250 0 1 {name=l74 lab=GND}
C {lab_pin.sym} 920 280 0 1 {name=l75 lab=GND}
T {wide against its 0.125 uA load} 940 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 100 0 0 {name=Pvin_reset l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 100 0 0 {name=l76 lab=ready_late}
C {lab_pin.sym} 1170 70 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 1170 100 0 1 {name=l78 lab=VIN}
C {lab_pin.sym} 1170 130 0 1 {name=l79 lab=vin_low}
T {invalid until 2 us after ready, strong enough to outpull the gain stage} 1190 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 100 0 0 {name=Cvin_follow model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 70 0 0 {name=l80 lab=VIN}
C {lab_pin.sym} 1350 130 0 0 {name=l81 lab=vin_low}
T {invalid while VIN ramps or the comparator starves} 1390 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 100 0 0 {name=Pvin_ok l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 200 0 0 {name=Nvin_ok l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1630 100 1630 200 {lab=vin_low}
N 1670 130 1670 170 {lab=vin_ok}
C {lab_pin.sym} 1630 150 0 0 {name=l82 lab=vin_low}
C {lab_pin.sym} 1670 150 0 1 {name=l83 lab=vin_ok}
C {lab_pin.sym} 1670 70 0 1 {name=l84 lab=VIN}
C {lab_pin.sym} 1670 100 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 1670 200 0 1 {name=l86 lab=GND}
C {lab_pin.sym} 1670 230 0 1 {name=l87 lab=GND}
T {minimum hv inverter} 1630 260 0 0 0.15 0.15 {}

T {VREF valid, VREF above a diode voltage} 200 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 650 0 0 {name=Pref_current l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 650 0 0 {name=l88 lab=ibias_enable}
C {lab_pin.sym} 1220 620 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 1220 650 0 1 {name=l90 lab=VIN}
T {one unit, 0.125 uA} 1240 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 1 {name=Nref_diode l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 680 1220 800 {lab=vref_threshold}
N 1180 770 1220 770 {lab=vref_threshold}
C {lab_pin.sym} 1220 720 0 1 {name=l91 lab=vref_threshold}
C {lab_pin.sym} 1180 800 0 0 {name=l92 lab=GND}
C {lab_pin.sym} 1180 830 0 0 {name=l93 lab=GND}
T {long lv diode, 0.35 V at 0.125 uA} 1240 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=Pvref_tail l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 600 0 0 {name=l94 lab=ibias_enable}
C {lab_pin.sym} 320 570 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 320 600 0 1 {name=l96 lab=VIN}
C {lab_pin.sym} 320 630 0 1 {name=l97 lab=vref_common}
T {one unit, 0.125 uA} 340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 750 0 0 {name=Pvref_input l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 750 0 0 {name=l98 lab=VREF}
C {lab_pin.sym} 220 720 0 1 {name=l99 lab=vref_common}
C {lab_pin.sym} 220 750 0 1 {name=l100 lab=vref_common}
C {lab_pin.sym} 220 780 0 1 {name=l101 lab=vref_mirror}
T {gate input, no DC from VREF} 60 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 750 0 1 {name=Pvref_threshold l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 750 0 1 {name=l102 lab=vref_threshold}
C {lab_pin.sym} 430 720 0 0 {name=l103 lab=vref_common}
C {lab_pin.sym} 430 750 0 0 {name=l104 lab=vref_common}
C {lab_pin.sym} 430 780 0 0 {name=l105 lab=vref_compare}
T {matches the input side} 490 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 1 {name=Nvref_mirror_diode l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 900 0 1 {name=l106 lab=vref_mirror}
C {lab_pin.sym} 180 870 0 0 {name=l107 lab=vref_mirror}
C {lab_pin.sym} 180 900 0 0 {name=l108 lab=GND}
C {lab_pin.sym} 180 930 0 0 {name=l109 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 900 0 0 {name=Nvref_mirror l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 900 0 0 {name=l110 lab=vref_mirror}
C {lab_pin.sym} 470 870 0 1 {name=l111 lab=vref_compare}
C {lab_pin.sym} 470 900 0 1 {name=l112 lab=GND}
C {lab_pin.sym} 470 930 0 1 {name=l113 lab=GND}
T {mirror load, long for matching} 250 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 900 0 0 {name=Nvref_compare_reset l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 630 900 0 0 {name=l114 lab=ready_b}
C {lab_pin.sym} 670 870 0 1 {name=l115 lab=vref_compare}
C {lab_pin.sym} 670 900 0 1 {name=l116 lab=GND}
C {lab_pin.sym} 670 930 0 1 {name=l117 lab=GND}
T {holds the output low until the bias is ready} 690 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=Pvref_load l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 750 0 0 {name=l118 lab=ibias_enable}
C {lab_pin.sym} 920 720 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 920 750 0 1 {name=l120 lab=VIN}
C {lab_pin.sym} 920 780 0 1 {name=l121 lab=vref_low}
T {one unit, 0.125 uA} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=Nvref_gain l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 900 0 0 {name=l122 lab=vref_compare}
C {lab_pin.sym} 920 870 0 1 {name=l123 lab=vref_low}
C {lab_pin.sym} 920 900 0 1 {name=l124 lab=GND}
C {lab_pin.sym} 920 930 0 1 {name=l125 lab=GND}
T {wide against its 0.125 uA load} 940 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 750 0 0 {name=Pvref_reset l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1430 750 0 0 {name=l126 lab=ready_late}
C {lab_pin.sym} 1470 720 0 1 {name=l127 lab=VIN}
C {lab_pin.sym} 1470 750 0 1 {name=l128 lab=VIN}
C {lab_pin.sym} 1470 780 0 1 {name=l129 lab=vref_low}
T {invalid until 2 us after ready, strong enough to outpull the gain stage} 1490 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 900 0 0 {name=Cvref_follow model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 870 0 0 {name=l130 lab=VIN}
C {lab_pin.sym} 1350 930 0 0 {name=l131 lab=vref_low}
T {invalid while VIN ramps or the comparator starves} 1390 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 750 0 0 {name=Pvref_ok l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 850 0 0 {name=Nvref_ok l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1630 750 1630 850 {lab=vref_low}
N 1670 780 1670 820 {lab=vref_ok}
C {lab_pin.sym} 1630 800 0 0 {name=l132 lab=vref_low}
C {lab_pin.sym} 1670 800 0 1 {name=l133 lab=vref_ok}
C {lab_pin.sym} 1670 720 0 1 {name=l134 lab=VIN}
C {lab_pin.sym} 1670 750 0 1 {name=l135 lab=VIN}
C {lab_pin.sym} 1670 850 0 1 {name=l136 lab=GND}
C {lab_pin.sym} 1670 880 0 1 {name=l137 lab=GND}
T {minimum hv inverter} 1630 910 0 0 0.15 0.15 {}

T {run gate: nand of en_on, ready, vin_ok and vref_ok, then a driver} 2100 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -550 0 0 {name=Prun1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 -550 0 0 {name=l138 lab=en_on}
C {lab_pin.sym} 2120 -580 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 2120 -550 0 1 {name=l140 lab=VIN}
C {lab_pin.sym} 2120 -520 0 1 {name=l141 lab=run_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -550 0 0 {name=Prun2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2230 -550 0 0 {name=l142 lab=ready}
C {lab_pin.sym} 2270 -580 0 1 {name=l143 lab=VIN}
C {lab_pin.sym} 2270 -550 0 1 {name=l144 lab=VIN}
C {lab_pin.sym} 2270 -520 0 1 {name=l145 lab=run_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -550 0 0 {name=Prun3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 -550 0 0 {name=l146 lab=vin_ok}
C {lab_pin.sym} 2420 -580 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 2420 -550 0 1 {name=l148 lab=VIN}
C {lab_pin.sym} 2420 -520 0 1 {name=l149 lab=run_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -550 0 0 {name=Prun4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2530 -550 0 0 {name=l150 lab=vref_ok}
C {lab_pin.sym} 2570 -580 0 1 {name=l151 lab=VIN}
C {lab_pin.sym} 2570 -550 0 1 {name=l152 lab=VIN}
C {lab_pin.sym} 2570 -520 0 1 {name=l153 lab=run_b}
T {four parallel pull-ups, minimum hv} 2100 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=Nrun1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 -400 0 0 {name=l154 lab=en_on}
C {lab_pin.sym} 2320 -430 0 1 {name=l155 lab=run_b}
C {lab_pin.sym} 2320 -400 0 1 {name=l156 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -310 0 0 {name=Nrun2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -370 2320 -340 {lab=run_stack1}
C {lab_pin.sym} 2280 -310 0 0 {name=l157 lab=ready}
C {lab_pin.sym} 2320 -310 0 1 {name=l158 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -220 0 0 {name=Nrun3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -280 2320 -250 {lab=run_stack2}
C {lab_pin.sym} 2280 -220 0 0 {name=l159 lab=vin_ok}
C {lab_pin.sym} 2320 -220 0 1 {name=l160 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -130 0 0 {name=Nrun4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -190 2320 -160 {lab=run_stack3}
C {lab_pin.sym} 2280 -130 0 0 {name=l161 lab=vref_ok}
C {lab_pin.sym} 2320 -130 0 1 {name=l162 lab=GND}
C {lab_pin.sym} 2320 -100 0 1 {name=l163 lab=GND}
T {stack of four, twice minimum width} 2360 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=Prun l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -300 0 0 {name=Nrun l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2780 -400 2780 -300 {lab=run_b}
N 2820 -370 2820 -330 {lab=run}
C {lab_pin.sym} 2780 -350 0 0 {name=l164 lab=run_b}
C {lab_pin.sym} 2820 -350 0 1 {name=l165 lab=run}
C {lab_pin.sym} 2820 -430 0 1 {name=l166 lab=VIN}
C {lab_pin.sym} 2820 -400 0 1 {name=l167 lab=VIN}
C {lab_pin.sym} 2820 -300 0 1 {name=l168 lab=GND}
C {lab_pin.sym} 2820 -270 0 1 {name=l169 lab=GND}
T {twice minimum, drives the pass pull-up} 2760 -240 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1950 100 0 0 {name=Pready_invert l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 200 0 0 {name=Nready_invert l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1930 100 1930 200 {lab=ready}
N 1970 130 1970 170 {lab=ready_b}
C {lab_pin.sym} 1930 150 0 0 {name=l178 lab=ready}
C {lab_pin.sym} 1970 150 0 1 {name=l179 lab=ready_b}
C {lab_pin.sym} 1970 70 0 1 {name=l180 lab=VIN}
C {lab_pin.sym} 1970 100 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} 1970 200 0 1 {name=l182 lab=GND}
C {lab_pin.sym} 1970 230 0 1 {name=l183 lab=GND}
T {minimum hv inverter, ready_b for the comparator resets} 1900 260 0 0 0.15 0.15 {}

T {ready delayed by about 2 us} 1900 400 0 0 0.3 0.3 {}
T {The comparators' tails start with the bias and need up to a microsecond to settle, so their outputs count only after this delay. With 0.5 us, run pulsed high at VIN 1.25 V, fast_hot and -40 C.} 1900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1950 550 0 0 {name=Rready_delay w=0.5u l=98u b=17 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1950 520 0 0 {name=l184 lab=ready}
C {lab_pin.sym} 1950 580 0 0 {name=l185 lab=ready_delayed}
T {0.95 Mohm of rppd. An rhigh delay stalled transients with a time step too small as ready switched.} 1990 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 680 0 0 {name=Cready_delay model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 650 0 0 {name=l186 lab=ready_delayed}
C {lab_pin.sym} 1950 710 0 0 {name=l187 lab=GND}
T {3 pF} 1990 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 550 0 0 {name=Pready_delayed l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 650 0 0 {name=Nready_delayed l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2180 550 2180 650 {lab=ready_delayed}
N 2220 580 2220 620 {lab=ready_late_b}
C {lab_pin.sym} 2180 600 0 0 {name=l188 lab=ready_delayed}
C {lab_pin.sym} 2220 600 0 1 {name=l189 lab=ready_late_b}
C {lab_pin.sym} 2220 520 0 1 {name=l190 lab=VIN}
C {lab_pin.sym} 2220 550 0 1 {name=l191 lab=VIN}
C {lab_pin.sym} 2220 650 0 1 {name=l192 lab=GND}
C {lab_pin.sym} 2220 680 0 1 {name=l193 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 550 0 0 {name=Pready_late l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 650 0 0 {name=Nready_late l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2380 550 2380 650 {lab=ready_late_b}
N 2420 580 2420 620 {lab=ready_late}
C {lab_pin.sym} 2380 600 0 0 {name=l194 lab=ready_late_b}
C {lab_pin.sym} 2420 600 0 1 {name=l195 lab=ready_late}
C {lab_pin.sym} 2420 520 0 1 {name=l196 lab=VIN}
C {lab_pin.sym} 2420 550 0 1 {name=l197 lab=VIN}
C {lab_pin.sym} 2420 650 0 1 {name=l198 lab=GND}
C {lab_pin.sym} 2420 680 0 1 {name=l199 lab=GND}
T {two minimum hv inverters} 2200 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 550 0 0 {name=Cwire_ready_late_b model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 520 0 0 {name=l334 lab=ready_late_b}
C {lab_pin.sym} 2600 580 0 0 {name=l335 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2750 550 0 0 {name=Cwire_ready_late model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2750 520 0 0 {name=l336 lab=ready_late}
C {lab_pin.sym} 2750 580 0 0 {name=l337 lab=GND}
T {wire loads, the second to both flag resets} 2600 620 0 0 0.15 0.15 {}


T {wire loads, routes across the macro} 2300 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2300 100 0 0 {name=Cwire_en_on model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l170 lab=en_on}
C {lab_pin.sym} 2300 130 0 0 {name=l171 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2250 100 0 0 {name=Cwire_en_off model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2250 70 0 0 {name=l172 lab=en_off}
C {lab_pin.sym} 2250 130 0 0 {name=l173 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2400 100 0 0 {name=Cwire_run model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l174 lab=run}
C {lab_pin.sym} 2400 130 0 0 {name=l175 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2550 100 0 0 {name=Cwire_run_b model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2550 70 0 0 {name=l176 lab=run_b}
C {lab_pin.sym} 2550 130 0 0 {name=l177 lab=GND}
