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
C {iopin.sym} -640 -40 0 0 {name=p3 lab=GND}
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
C {sg13g2_pr/rppd.sym} 500 140 0 0 {name=Rfixed w=1u l=47u b=23 m=1 model=rppd body=VIN spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 140 0 1 {name=Mzero l=5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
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
sets Rz at light load;
over the VIN well} 420 230 0 0 0.2 0.2 {}
T {Mz, triode with no dc current
about 45 kohm at 20 mA, sized with the chain} 560 -10 0 0 0.2 0.2 {}
N 660 140 760 140 {lab=zero_gate}
N 760 140 880 140 {lab=zero_gate}
N 760 140 760 170 {lab=zero_gate}
N 880 140 880 170 {lab=zero_gate}
C {lab_pin.sym} 880 140 0 1 {name=l12 lab=zero_gate}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=Cfollow model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l13 lab=gate}
T {Cf, 6 pF: carries the pass gate's step to Mz,
over ten times the rest of zero_gate;
bottom plate on the low-impedance pass gate} 600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 200 0 0 {name=Rbias_high w=0.5u l=116u b=3 m=1 model=rhigh body=VIN spiceprefix=X}
N 880 230 880 270 {lab=bias_middle}
C {lab_pin.sym} 880 250 0 1 {name=l14 lab=bias_middle}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=Rbias_poly w=0.5u l=129.5u b=47 m=1 model=rppd body=VIN spiceprefix=X}
C {lab_pin.sym} 880 330 0 1 {name=l15 lab=chain_gate}
T {Rb = 1.4 Mohm rhigh + 3.2 Mohm rppd, both over
an n-well at VIN: tau = Rb (Cf + rest), about 29 us.
rhigh alone spreads tau 2.7 times over the corners
(-2300 ppm/K), rppd alone carries too much of its own
capacitance; this split spreads it 1.75 times} 920 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 1 {name=Msense l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 800 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 280 770 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=VIN}
N 280 830 280 970 {lab=sense}
N 280 950 360 950 {lab=sense}
N 360 950 360 1000 {lab=sense}
T {1/1000 of the pass device} 250 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 1 {name=Msense_diode l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1030 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 280 1000 0 0 {name=l40 lab=GND}
N 320 1000 360 1000 {lab=sense}
N 360 1000 480 1000 {lab=sense}
C {lab_pin.sym} 280 900 0 0 {name=l41 lab=sense}
T {low overdrive
so the sink stays saturated} 140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=Msink l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1030 0 1 {name=l42 lab=GND}
C {lab_pin.sym} 520 1000 0 1 {name=l43 lab=GND}
T {matches Msense_diode} 460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=Mchain l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 770 0 1 {name=l44 lab=VIN}
C {lab_pin.sym} 520 800 0 1 {name=l45 lab=VIN}
N 480 800 460 800 {lab=chain_gate}
N 460 800 460 850 {lab=chain_gate}
N 460 850 520 850 {lab=chain_gate}
N 520 830 520 850 {lab=chain_gate}
N 520 850 520 970 {lab=chain_gate}
C {lab_pin.sym} 520 850 0 1 {name=l46 lab=chain_gate}
T {chain diode, wide enough that its step from 1 to 20 mA
is no larger than the pass gate's, so Cf carries it;
no standing current, so the chain falls with the pass
gate when a load release shuts the pass off} 560 870 0 0 0.2 0.2 {}
