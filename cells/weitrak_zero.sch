v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compensation: Cc in series with Rz = Rf || Mz, from the pass gate to VIN} -40 -200 0 0 0.3 0.3 {}
T {load sense and bias chain} -240 660 0 0 0.3 0.3 {}
T {Mz gate network} 720 -200 0 0 0.3 0.3 {}
C {iopin.sym} -640 -120 0 0 {name=p1 lab=VIN}
C {iopin.sym} -640 -80 0 0 {name=p2 lab=gate}
C {iopin.sym} -640 -40 0 0 {name=p3 lab=ibias_zero}
C {ipin.sym} -640 0 0 0 {name=p4 lab=en_on}
C {iopin.sym} -640 40 0 0 {name=p5 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ccompensation1 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=Ccompensation2 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Ccompensation3 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Ccompensation4 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=Ccompensation5 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 140 0 0 {name=Ccompensation6 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 140 0 0 {name=Ccompensation7 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 140 0 0 {name=Ccompensation8 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=Ccompensation9 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 280 0 0 {name=Ccompensation10 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 280 0 0 {name=Ccompensation11 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 280 0 0 {name=Ccompensation12 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Ccompensation13 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 420 0 0 {name=Ccompensation14 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=Ccompensation15 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=Ccompensation16 model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
N 0 -30 100 -30 {lab=gate}
N 100 -30 200 -30 {lab=gate}
N 200 -30 300 -30 {lab=gate}
N 0 30 100 30 {lab=zero}
N 100 30 200 30 {lab=zero}
N 200 30 300 30 {lab=zero}
N 0 110 100 110 {lab=gate}
N 100 110 200 110 {lab=gate}
N 200 110 300 110 {lab=gate}
N 0 170 100 170 {lab=zero}
N 100 170 200 170 {lab=zero}
N 200 170 300 170 {lab=zero}
N 0 250 100 250 {lab=gate}
N 100 250 200 250 {lab=gate}
N 200 250 300 250 {lab=gate}
N 0 310 100 310 {lab=zero}
N 100 310 200 310 {lab=zero}
N 200 310 300 310 {lab=zero}
N 0 390 100 390 {lab=gate}
N 100 390 200 390 {lab=gate}
N 200 390 300 390 {lab=gate}
N 0 450 100 450 {lab=zero}
N 100 450 200 450 {lab=zero}
N 200 450 300 450 {lab=zero}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} 0 110 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 0 170 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 0 250 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 0 310 0 0 {name=l6 lab=zero}
C {lab_pin.sym} 0 390 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 0 450 0 0 {name=l8 lab=zero}
T {Cc = 100 pF: 16 units of 6.25 pF, each 64.5 x 64.5 um
under the kit's 5625 um2 device limit, laid as one array} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 140 0 0 {name=Rfixed w=1u l=47u b=23 m=1 model=rppd body=GND spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 140 0 1 {name=Mzero l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 500 110 500 80 {lab=VIN}
N 500 80 620 80 {lab=VIN}
N 620 80 620 110 {lab=VIN}
N 500 170 500 200 {lab=zero}
N 500 200 620 200 {lab=zero}
N 620 200 620 170 {lab=zero}
C {lab_pin.sym} 500 80 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=zero}
C {lab_pin.sym} 620 140 0 0 {name=l11 lab=VIN}
T {Rf, about 300 kohm
sets Rz at light load} 420 230 0 0 0.2 0.2 {}
T {Mz, triode with no dc current
about 45 kohm at 20 mA} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 60 0 0 {name=Csense model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l12 lab=gate}
N 760 90 760 140 {lab=zero_gate}
N 660 140 760 140 {lab=zero_gate}
N 760 140 860 140 {lab=zero_gate}
C {lab_pin.sym} 860 140 0 1 {name=l13 lab=zero_gate}
T {0.5 pF, carries a gate step to Mz at once} 790 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=chain_gate}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rbias1 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=bias_tap1}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=Rbias2 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 30 1000 70 {lab=bias_tap1}
C {lab_pin.sym} 1000 130 0 1 {name=l16 lab=bias_tap2}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rbias3 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 130 1000 170 {lab=bias_tap2}
C {lab_pin.sym} 1000 230 0 1 {name=l17 lab=bias_tap3}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rbias4 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 230 1000 270 {lab=bias_tap3}
C {lab_pin.sym} 1000 330 0 1 {name=l18 lab=bias_tap4}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rbias5 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 330 1000 370 {lab=bias_tap4}
C {lab_pin.sym} 1000 430 0 1 {name=l19 lab=bias_tap5}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=Rbias6 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 430 1000 470 {lab=bias_tap5}
C {lab_pin.sym} 1000 530 0 1 {name=l20 lab=bias_tap6}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=Rbias7 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 530 1000 570 {lab=bias_tap6}
C {lab_pin.sym} 1000 630 0 1 {name=l21 lab=bias_tap7}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=Rbias8 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 630 1000 670 {lab=bias_tap7}
C {lab_pin.sym} 1000 730 0 1 {name=l22 lab=bias_tap8}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=Rbias9 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 730 1000 770 {lab=bias_tap8}
C {lab_pin.sym} 1000 830 0 1 {name=l23 lab=bias_tap9}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=Rbias10 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 830 1000 870 {lab=bias_tap9}
C {lab_pin.sym} 1000 930 0 1 {name=l24 lab=bias_tap10}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=Rbias11 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 930 1000 970 {lab=bias_tap10}
C {lab_pin.sym} 1000 1030 0 1 {name=l25 lab=bias_tap11}
C {sg13g2_pr/rppd.sym} 1000 1100 0 0 {name=Rbias12 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 1030 1000 1070 {lab=bias_tap11}
C {lab_pin.sym} 1000 1130 0 1 {name=l26 lab=bias_tap12}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=Rbias13 w=0.5u l=75u b=79 m=1 model=rppd body=GND spiceprefix=X}
N 1000 1130 1000 1170 {lab=bias_tap12}
C {lab_pin.sym} 1000 1230 0 0 {name=l27 lab=zero_gate}
T {Rb: 13 units of 3 Mohm in series
hold Mz's gate for over 20 us} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 800 0 0 {name=Mdisable l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -220 800 0 0 {name=l28 lab=en_on}
C {lab_pin.sym} -180 770 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} -180 800 0 1 {name=l30 lab=VIN}
N -180 830 -180 850 {lab=ibias_zero}
N -180 850 -20 850 {lab=ibias_zero}
T {minimum switch, holds
the mirror off while disabled} -330 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 1 {name=Mbias l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 770 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=VIN}
N -20 830 -20 850 {lab=ibias_zero}
N -20 850 60 850 {lab=ibias_zero}
N 60 850 60 800 {lab=ibias_zero}
N 20 800 60 800 {lab=ibias_zero}
N 60 800 130 800 {lab=ibias_zero}
C {lab_pin.sym} -20 850 0 0 {name=l33 lab=ibias_zero}
T {1 uA diode, two units} -60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 800 0 0 {name=Mstanding l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 770 0 0 {name=l34 lab=VIN}
C {lab_pin.sym} 170 800 0 1 {name=l35 lab=VIN}
N 170 830 170 950 {lab=sense}
N 170 950 280 950 {lab=sense}
T {one unit, 0.5 uA keeps
Mz's gate defined at light load} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 1 {name=Msense l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 800 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 280 770 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=VIN}
N 280 830 280 950 {lab=sense}
N 280 950 280 970 {lab=sense}
N 280 950 360 950 {lab=sense}
N 360 950 360 1000 {lab=sense}
T {1/1000 of the pass device} 250 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 1 {name=Msense_diode l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1030 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 280 1000 0 0 {name=l40 lab=GND}
N 320 1000 360 1000 {lab=sense}
N 360 1000 480 1000 {lab=sense}
C {lab_pin.sym} 170 950 0 0 {name=l41 lab=sense}
T {low overdrive
so the sink stays saturated} 140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=Msink l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1030 0 1 {name=l42 lab=GND}
C {lab_pin.sym} 520 1000 0 1 {name=l43 lab=GND}
T {matches Msense_diode} 460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=Mchain l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 770 0 1 {name=l44 lab=VIN}
C {lab_pin.sym} 520 800 0 1 {name=l45 lab=VIN}
N 480 800 460 800 {lab=chain_gate}
N 460 800 460 850 {lab=chain_gate}
N 460 850 520 850 {lab=chain_gate}
N 520 830 520 850 {lab=chain_gate}
N 520 850 520 970 {lab=chain_gate}
C {lab_pin.sym} 520 850 0 1 {name=l46 lab=chain_gate}
T {chain diode: 1.26 V source-gate
at 20 uA, 1.5 V slow and cold} 560 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=Cwire_gate model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 800 1030 0 0 {name=l48 lab=GND}
T {gate route along Cc} 830 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1150 0 0 {name=Cwire_supply model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 1120 0 0 {name=l49 lab=VIN}
C {lab_pin.sym} 800 1180 0 0 {name=l50 lab=GND}
T {supply bus} 830 1140 0 0 0.2 0.2 {}
