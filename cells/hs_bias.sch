v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VPD}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VTERM}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VX3}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VX2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=VKA}
C {opin.sym} -400 -220 0 0 {name=p10 lab=VBP}
T {VBN REFERENCE AND BETA HELPER} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nC0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nE0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {Nx=1 at IREF sets VBN} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R0 w=2e-6 l=11.303e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=nE0}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=GND}
T {0.3 V at IREF} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RC0 w=2e-6 l=3.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=nD0}
T {0.1 V; with the two diodes alone ngspice finds no operating point at ff, bcs, 85 C} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3360 0 0 0 {name=D0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3380 -30 0 1 {name=ld0c lab=nD0}
C {lab_pin.sym} 3340 0 0 0 {name=ld0b lab=nD0}
C {lab_pin.sym} 3380 30 0 1 {name=ld0e lab=nC0}
C {lab_pin.sym} 3380 0 0 1 {name=ld0sub lab=GND}
T {Q0's twin at Q0's current, so Q0 keeps one Vbe (QH's) less RC0's drop at every supply level, idle or not} 3300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=nHC}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=GND}
T {beta helper, 0.1 to 0.2 mA} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RHC w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=VPD}
C {lab_pin.sym} 1680 30 0 1 {name=l14 lab=nHC}
T {QH Vce near 1 V} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RHE w=1e-6 l=42.291e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 2100 30 0 1 {name=l16 lab=GND}
T {QH idle 0.1 mA} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=CBN model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 2520 30 0 1 {name=l18 lab=GND}
T {1 pF} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=CIR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l155 lab=IREF}
C {lab_pin.sym} 2940 30 0 1 {name=l156 lab=GND}
T {0.2 pF, dominant pole of the QH loop; without it VBN rings at 1.4 GHz} 2880 50 0 0 0.2 0.2 {}
T {SOURCED COPIES OF IREF} -60 160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=S0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=nS0}
C {lab_pin.sym} -20 260 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=nES0}
C {lab_pin.sym} 20 260 0 1 {name=l22 lab=GND}
T {IREF copy for P0} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RS0 w=2e-6 l=11.303e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=nES0}
C {lab_pin.sym} 420 290 0 1 {name=l24 lab=GND}
T {matches R0} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MC0 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.5p ad=10p ps=55u pd=44u}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=nPG}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=VPD}
C {lab_pin.sym} 860 290 0 1 {name=l27 lab=nS0}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=GND}
T {cascode keeps the VCC swing off S0} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=P0 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.5p ad=10p ps=55u pd=44u}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=nPG}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=nPG}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 1280 260 0 1 {name=l32 lab=VCC}
T {Vsg 1.2 V at 0.2 mA} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=P1 l=1u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=42.5p ad=40p ps=187u pd=176u}
C {lab_pin.sym} 1700 290 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 1660 260 0 0 {name=l34 lab=nPG}
C {lab_pin.sym} 1700 230 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1700 260 0 1 {name=l36 lab=VCC}
T {4 x P0, IREF share of the VPD chain} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=P2 l=1u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15p ad=12.5p ps=66u pd=55u}
C {lab_pin.sym} 2120 290 0 1 {name=l37 lab=nKT}
C {lab_pin.sym} 2080 260 0 0 {name=l38 lab=nPG}
C {lab_pin.sym} 2120 230 0 1 {name=l39 lab=VCC}
C {lab_pin.sym} 2120 260 0 1 {name=l40 lab=VCC}
T {1.25 x P0, 0.25 mA} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 260 0 0 {name=RKT w=1e-6 l=15.206e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 230 0 1 {name=l41 lab=nKT}
C {lab_pin.sym} 2520 290 0 1 {name=l42 lab=VKA}
T {keeps P2 Vsd under 3.6 V} 2460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 260 0 0 {name=MKA l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.5p ad=2.5p ps=11u pd=11u}
C {lab_pin.sym} 2960 230 0 1 {name=l43 lab=VKA}
C {lab_pin.sym} 2920 260 0 0 {name=l44 lab=VKA}
C {lab_pin.sym} 2960 290 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 2960 260 0 1 {name=l46 lab=GND}
T {quarter of a keep-alive sink} 2880 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CKA model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l47 lab=VKA}
C {lab_pin.sym} 0 550 0 1 {name=l48 lab=GND}
T {1 pF} -60 570 0 0 0.2 0.2 {}
T {VPD} -60 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RS w=2e-6 l=22.53e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 0 810 0 1 {name=l50 lab=NB}
T {VCC share, 3.8 x RV, so Vt rises 0.24 V per volt of VCC} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 780 0 0 {name=D3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 750 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 400 780 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 440 810 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 440 780 0 1 {name=l54 lab=GND}
T {for the VPD follower; Nx=10, so the three diodes give Vt a slope of -0.1 to -0.4 mV/K and TAIL keeps 0.43 V at the cold crossings} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 780 0 0 {name=D2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 750 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 820 780 0 0 {name=l56 lab=n2}
C {lab_pin.sym} 860 810 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 860 780 0 1 {name=l58 lab=GND}
T {for the level shifter} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 780 0 0 {name=D1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1280 750 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 1240 780 0 0 {name=l60 lab=n1}
C {lab_pin.sym} 1280 810 0 1 {name=l61 lab=NR}
C {lab_pin.sym} 1280 780 0 1 {name=l62 lab=GND}
T {for the switching pair} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RV w=4e-6 l=12.36e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 1 {name=l63 lab=NR}
C {lab_pin.sym} 1680 810 0 1 {name=l64 lab=GND}
T {sets Vt, so TAIL keeps 0.44 V at the slow, bcs-passive hot crossing, where the pre-driver's loads drop the most} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 780 0 0 {name=QF0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2120 750 0 1 {name=l65 lab=nFC}
C {lab_pin.sym} 2080 780 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 2120 810 0 1 {name=l67 lab=VPD}
C {lab_pin.sym} 2120 780 0 1 {name=l68 lab=GND}
T {3 x Nx=10, 1 mA per unit} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 780 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2540 750 0 1 {name=l69 lab=nFC}
C {lab_pin.sym} 2500 780 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 2540 810 0 1 {name=l71 lab=VPD}
C {lab_pin.sym} 2540 780 0 1 {name=l72 lab=GND}
T {as QF0} 2460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2940 780 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2960 750 0 1 {name=l73 lab=nFC}
C {lab_pin.sym} 2920 780 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 2960 810 0 1 {name=l75 lab=VPD}
C {lab_pin.sym} 2960 780 0 1 {name=l76 lab=GND}
T {as QF0} 2880 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RFC w=40e-6 l=5.578e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l77 lab=VCC}
C {lab_pin.sym} 0 1070 0 1 {name=l78 lab=nFC}
T {38 ohm, so QF keeps 0.58 V at slow_cold and 4.3 V and stays under 1.44 V at 4.7 V} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=CPD0 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l79 lab=VPD}
C {lab_pin.sym} 420 1070 0 1 {name=l80 lab=GND}
T {4.5 pF} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=CPD1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 1 {name=l81 lab=VPD}
C {lab_pin.sym} 840 1070 0 1 {name=l82 lab=GND}
T {4.5 pF} 780 1090 0 0 0.2 0.2 {}
T {VTERM} -60 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RT1 w=10e-6 l=3.579e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l83 lab=VPD}
C {lab_pin.sym} 0 1330 0 1 {name=l84 lab=VTERM}
T {0.4 V below VPD} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=RT2 w=8e-6 l=15.127e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=VTERM}
C {lab_pin.sym} 420 1330 0 1 {name=l86 lab=GND}
T {83 ohm source} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=CT model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l87 lab=VTERM}
C {lab_pin.sym} 840 1330 0 1 {name=l88 lab=GND}
T {2.4 pF} 780 1350 0 0 0.2 0.2 {}
T {VT REPLICA} -60 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 1 {name=l89 lab=VPD}
C {lab_pin.sym} -20 1560 0 0 {name=l90 lab=VPD}
C {lab_pin.sym} 20 1590 0 1 {name=l91 lab=nR1}
C {lab_pin.sym} 20 1560 0 1 {name=l92 lab=GND}
T {1 mA, as Nx=8 at 8 mA} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1560 0 0 {name=SR1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 440 1530 0 1 {name=l93 lab=nR1}
C {lab_pin.sym} 400 1560 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 440 1590 0 1 {name=l95 lab=nES1}
C {lab_pin.sym} 440 1560 0 1 {name=l96 lab=GND}
T {1 mA} 360 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=RSR1 w=4e-6 l=4.353e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1530 0 1 {name=l97 lab=nES1}
C {lab_pin.sym} 840 1590 0 1 {name=l98 lab=GND}
T {R0 over Nx} 780 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1560 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1530 0 1 {name=l99 lab=nR2C}
C {lab_pin.sym} 1240 1560 0 0 {name=l100 lab=nR1}
C {lab_pin.sym} 1280 1590 0 1 {name=l101 lab=VTREP}
C {lab_pin.sym} 1280 1560 0 1 {name=l102 lab=GND}
T {near 1.8 mA, as the pair} 1200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1560 0 0 {name=DR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1530 0 1 {name=l103 lab=VPD}
C {lab_pin.sym} 1660 1560 0 0 {name=ldr2b lab=VPD}
C {lab_pin.sym} 1700 1590 0 1 {name=l104 lab=nR2C}
C {lab_pin.sym} 1700 1560 0 1 {name=ldr2sub lab=GND}
T {QR2's twin at QR2's current, so QR2 keeps one Vbe (QR1's) at every supply level, idle or not} 1620 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1560 0 0 {name=RK w=10e-6 l=3.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1530 0 1 {name=l105 lab=VTREP}
C {lab_pin.sym} 2100 1590 0 1 {name=l106 lab=GND}
T {QR2 at 1.8 mA beside both strings, so VTREP moves with Vt} 2040 1610 0 0 0.2 0.2 {}
T {VX3} -60 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R3A w=4e-6 l=20.418e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l107 lab=VCC}
C {lab_pin.sym} 0 1850 0 1 {name=l108 lab=VX3}
T {VCC share, sets the slope} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=R3B w=20e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1790 0 1 {name=l109 lab=VX3}
C {lab_pin.sym} 420 1850 0 1 {name=l110 lab=nS3}
T {a larger lower share, so VX3 follows VCC by 0.48 V/V and temperature less: the top cascode keeps 0.5 V on-state at the fast, wcs-passive crossings at 4.3 V} 360 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1820 0 0 {name=DX3A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 1790 0 1 {name=l111 lab=nS3}
C {lab_pin.sym} 820 1820 0 0 {name=l112 lab=nS3}
C {lab_pin.sym} 860 1850 0 1 {name=l113 lab=nS3b}
C {lab_pin.sym} 860 1820 0 1 {name=l114 lab=GND}
T {Nx=10, 0.11 mA per unit} 780 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1820 0 0 {name=DX3B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1280 1790 0 1 {name=l115 lab=nS3b}
C {lab_pin.sym} 1240 1820 0 0 {name=l116 lab=nS3b}
C {lab_pin.sym} 1280 1850 0 1 {name=l117 lab=nS3c}
C {lab_pin.sym} 1280 1820 0 1 {name=l118 lab=GND}
T {as DX3A} 1200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1820 0 0 {name=QX3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 1790 0 1 {name=l119 lab=nS3c}
C {lab_pin.sym} 1660 1820 0 0 {name=l120 lab=nS3c}
C {lab_pin.sym} 1700 1850 0 1 {name=l121 lab=VTREP}
C {lab_pin.sym} 1700 1820 0 1 {name=l122 lab=GND}
T {third diode; with R3B's larger share VX3 follows VCC more and temperature less} 1620 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1820 0 0 {name=RXB w=1e-6 l=15.21e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1790 0 1 {name=l145 lab=nS3c}
C {lab_pin.sym} 2940 1850 0 1 {name=l146 lab=VTREP}
T {0.2 mA bleed} 2880 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1820 0 0 {name=CX3 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l123 lab=VX3}
C {lab_pin.sym} 2100 1850 0 1 {name=l124 lab=GND}
T {4.5 pF} 2040 1870 0 0 0.2 0.2 {}
T {VX2} -60 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R2A w=2e-6 l=12.601e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l125 lab=VCC}
C {lab_pin.sym} 0 2110 0 1 {name=l126 lab=VX2}
T {VCC share, sets the slope} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2080 0 0 {name=R2B w=20e-6 l=5.725e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2050 0 1 {name=l127 lab=VX2}
C {lab_pin.sym} 420 2110 0 1 {name=l128 lab=nT2}
T {takes 0.25 V, QM Vce under 1.4 V} 360 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2080 0 0 {name=QM0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 2050 0 1 {name=l129 lab=nT2}
C {lab_pin.sym} 820 2080 0 0 {name=l130 lab=nMB}
C {lab_pin.sym} 860 2110 0 1 {name=l131 lab=VTREP}
C {lab_pin.sym} 860 2080 0 1 {name=l132 lab=GND}
T {4 x Nx=10, 65 uA per unit, near keep-alive} 780 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 2080 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1280 2050 0 1 {name=l133 lab=nT2}
C {lab_pin.sym} 1240 2080 0 0 {name=l134 lab=nMB}
C {lab_pin.sym} 1280 2110 0 1 {name=l135 lab=VTREP}
C {lab_pin.sym} 1280 2080 0 1 {name=l136 lab=GND}
T {as QM0} 1200 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2940 2080 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2960 2050 0 1 {name=l147 lab=nT2}
C {lab_pin.sym} 2920 2080 0 0 {name=l148 lab=nMB}
C {lab_pin.sym} 2960 2110 0 1 {name=l149 lab=VTREP}
C {lab_pin.sym} 2960 2080 0 1 {name=l150 lab=GND}
T {as QM0} 2880 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3360 2080 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3380 2050 0 1 {name=l151 lab=nT2}
C {lab_pin.sym} 3340 2080 0 0 {name=l152 lab=nMB}
C {lab_pin.sym} 3380 2110 0 1 {name=l153 lab=VTREP}
C {lab_pin.sym} 3380 2080 0 1 {name=l154 lab=GND}
T {as QM0} 3300 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=RMT w=2e-6 l=6.312e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2050 0 1 {name=l137 lab=nT2}
C {lab_pin.sym} 1680 2110 0 1 {name=l138 lab=nMB}
T {sets VX2, 1.69 Vbe} 1620 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2080 0 0 {name=RMB w=2e-6 l=9.374e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2050 0 1 {name=l139 lab=nMB}
C {lab_pin.sym} 2100 2110 0 1 {name=l140 lab=VTREP}
T {0.6 mA, so the QM base current in RMT moves VX2 little over beta} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 2080 0 0 {name=CX2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2050 0 1 {name=l141 lab=VX2}
C {lab_pin.sym} 2520 2110 0 1 {name=l142 lab=GND}
T {4.5 pF} 2460 2130 0 0 0.2 0.2 {}
T {VBP, PRE-DRIVER TAIL REFERENCE} -60 2240 0 0 0.3 0.3 {}
T {The loop forces QB's collector to VCC/3, so QB carries (2/3) VCC / RCB and the pre-driver's tail, at QB's density, six times that: the pre-driver's swing 2 x 6 x (2/3) VCC x R5/RCB is a ratio of rppd times VCC. With IREF present the loop has no zero-current state: with VBP low QB is off, nBC sits at VCC, MA1 is off and MA2 pulls nBO and VBP up. Only IREF at zero rests it, as it rests every bias here. In a supply ramp the pair acts only above about 2.3 V and then slews the 9 pF, so the loop runs about 50 ns after a 100 ns ramp and QB holds the full supply until then; this is open (block bench vbp_ramp). The closed loop has 50 to 85 MHz of bandwidth and no peaking at any corner (block bench vbp_loop).} -60 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2380 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2350 0 1 {name=l157 lab=nBC}
C {lab_pin.sym} -20 2380 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 20 2410 0 1 {name=l159 lab=nBE}
C {lab_pin.sym} 20 2380 0 1 {name=l160 lab=GND}
T {replica of the pre-driver tail Q3, Nx=1 at 1 mA, Q3's density} -60 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2380 0 0 {name=RB0 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2350 0 1 {name=l161 lab=nBE}
C {lab_pin.sym} 420 2410 0 1 {name=l162 lab=nBE1}
T {R7's geometry; six in series give 6 x R7} 360 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2380 0 0 {name=RB1 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2350 0 1 {name=l163 lab=nBE1}
C {lab_pin.sym} 840 2410 0 1 {name=l164 lab=nBE2}
T {as RB0} 780 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2380 0 0 {name=RB2 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2350 0 1 {name=l165 lab=nBE2}
C {lab_pin.sym} 1260 2410 0 1 {name=l166 lab=nBE3}
T {as RB0} 1200 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2380 0 0 {name=RB3 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2350 0 1 {name=l167 lab=nBE3}
C {lab_pin.sym} 1680 2410 0 1 {name=l168 lab=nBE4}
T {as RB0} 1620 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2380 0 0 {name=RB4 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2350 0 1 {name=l169 lab=nBE4}
C {lab_pin.sym} 2100 2410 0 1 {name=l170 lab=nBE5}
T {as RB0} 2040 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 2380 0 0 {name=RB5 w=10e-6 l=1.218e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 2350 0 1 {name=l171 lab=nBE5}
C {lab_pin.sym} 2520 2410 0 1 {name=l172 lab=GND}
T {as RB0} 2460 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=RCB0 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 1 {name=l173 lab=VCC}
C {lab_pin.sym} 0 2670 0 1 {name=l174 lab=nBC1}
T {R5's length, so the heads take R5's share of it and its temperature slope; seven give 67 x R5 and centre the swing between the corners} -60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2640 0 0 {name=RCB1 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2610 0 1 {name=l175 lab=nBC1}
C {lab_pin.sym} 420 2670 0 1 {name=l176 lab=nBC2}
T {as RCB0} 360 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2640 0 0 {name=RCB2 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2610 0 1 {name=l177 lab=nBC2}
C {lab_pin.sym} 840 2670 0 1 {name=l178 lab=nBC3}
T {as RCB0} 780 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2640 0 0 {name=RCB3 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2610 0 1 {name=l179 lab=nBC3}
C {lab_pin.sym} 1260 2670 0 1 {name=l180 lab=nBC4}
T {as RCB0} 1200 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2640 0 0 {name=RCB4 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2610 0 1 {name=l181 lab=nBC4}
C {lab_pin.sym} 1680 2670 0 1 {name=l182 lab=nBC5}
T {as RCB0} 1620 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2640 0 0 {name=RCB5 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2610 0 1 {name=l183 lab=nBC5}
C {lab_pin.sym} 2100 2670 0 1 {name=l184 lab=nBC6}
T {as RCB0} 2040 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 2640 0 0 {name=RCB6 w=1.045e-6 l=1.335e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 2610 0 1 {name=l185 lab=nBC6}
C {lab_pin.sym} 2520 2670 0 1 {name=l186 lab=nBC}
T {as RCB0} 2460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=RTA w=1e-6 l=50e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2870 0 1 {name=l187 lab=VCC}
C {lab_pin.sym} 0 2930 0 1 {name=l188 lab=nTA}
T {equal units, VCC/3 at VTP; 13 kohm each, 0.1 mA} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2900 0 0 {name=RTB w=1e-6 l=50e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2870 0 1 {name=l189 lab=nTA}
C {lab_pin.sym} 420 2930 0 1 {name=l190 lab=VTP}
T {as RTA} 360 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2900 0 0 {name=RTC w=1e-6 l=50e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2870 0 1 {name=l191 lab=VTP}
C {lab_pin.sym} 840 2930 0 1 {name=l192 lab=GND}
T {as RTA} 780 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2900 0 0 {name=PA l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.5p ad=10p ps=55u pd=44u}
C {lab_pin.sym} 1280 2870 0 1 {name=l193 lab=VCC}
C {lab_pin.sym} 1240 2900 0 0 {name=l194 lab=nPG}
C {lab_pin.sym} 1280 2930 0 1 {name=l195 lab=nAS}
C {lab_pin.sym} 1280 2900 0 1 {name=l196 lab=VCC}
T {as P0, 0.2 mA tail; Vsd 1.3 to 1.7 V} 1200 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2900 0 0 {name=MA1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.5p ad=5p ps=33u pd=22u}
C {lab_pin.sym} 1700 2870 0 1 {name=l197 lab=nAS}
C {lab_pin.sym} 1660 2900 0 0 {name=l198 lab=nBC}
C {lab_pin.sym} 1700 2930 0 1 {name=l199 lab=nAD}
C {lab_pin.sym} 1700 2900 0 1 {name=l200 lab=VCC}
T {0.1 mA each; QBF carries the base currents, so the pair sees none} 1620 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2900 0 0 {name=MA2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.5p ad=5p ps=33u pd=22u}
C {lab_pin.sym} 2120 2870 0 1 {name=l201 lab=nAS}
C {lab_pin.sym} 2080 2900 0 0 {name=l202 lab=VTP}
C {lab_pin.sym} 2120 2930 0 1 {name=l203 lab=nBO}
C {lab_pin.sym} 2120 2900 0 1 {name=l204 lab=VCC}
T {as MA1} 2040 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2900 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5p ad=2.5p ps=22u pd=11u}
C {lab_pin.sym} 2540 2870 0 1 {name=l205 lab=nAD}
C {lab_pin.sym} 2500 2900 0 0 {name=l206 lab=nAD}
C {lab_pin.sym} 2540 2930 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 2540 2900 0 1 {name=l208 lab=GND}
T {mirror load, long for output resistance} 2460 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 2900 0 0 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5p ad=2.5p ps=22u pd=11u}
C {lab_pin.sym} 2960 2870 0 1 {name=l209 lab=nBO}
C {lab_pin.sym} 2920 2900 0 0 {name=l210 lab=nAD}
C {lab_pin.sym} 2960 2930 0 1 {name=l211 lab=GND}
C {lab_pin.sym} 2960 2900 0 1 {name=l212 lab=GND}
T {as MN1} 2880 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3160 0 0 {name=QBF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3130 0 1 {name=l213 lab=nFB}
C {lab_pin.sym} -20 3160 0 0 {name=l214 lab=nBO}
C {lab_pin.sym} 20 3190 0 1 {name=l215 lab=VBP}
C {lab_pin.sym} 20 3160 0 1 {name=l216 lab=GND}
T {follower: Q3's and QB's base currents stay out of the amplifier, so it has no offset from them} -60 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3160 0 0 {name=RFB w=2e-6 l=8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3130 0 1 {name=l217 lab=VPD}
C {lab_pin.sym} 420 3190 0 1 {name=l218 lab=nFB}
T {1.1 kohm, QBF under 1.45 V at 4.7 V and still short of saturation in the cold} 360 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3160 0 0 {name=RPB w=1e-6 l=40e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3130 0 1 {name=l219 lab=VBP}
C {lab_pin.sym} 840 3190 0 1 {name=l220 lab=GND}
T {10 kohm, 0.1 mA keeps QBF on} 780 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3160 0 0 {name=CBO0 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3130 0 1 {name=l221 lab=nBO}
C {lab_pin.sym} 1260 3190 0 1 {name=l222 lab=GND}
T {4.5 pF, with CBO1 the loop's dominant pole} 1200 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3160 0 0 {name=CBO1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3130 0 1 {name=l223 lab=nBO}
C {lab_pin.sym} 1680 3190 0 1 {name=l224 lab=GND}
T {as CBO0} 1620 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3160 0 0 {name=CBP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3130 0 1 {name=l225 lab=VBP}
C {lab_pin.sym} 2100 3190 0 1 {name=l226 lab=GND}
T {1 pF, holds VBP against the pre-driver tail's signal; pole with QBF near 1 GHz} 2040 3210 0 0 0.2 0.2 {}
