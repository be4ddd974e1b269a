v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -820 -940 0 0 0.3 0.3 {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=VCC}
C {iopin.sym} -800 -880 0 0 {name=p2 lab=GND}
C {ipin.sym} -800 -860 0 0 {name=p3 lab=SWP}
C {ipin.sym} -800 -840 0 0 {name=p4 lab=SWN}
C {iopin.sym} -800 -820 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -800 -800 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -800 -780 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -800 -760 0 0 {name=p8 lab=VX3}
C {ipin.sym} -800 -740 0 0 {name=p9 lab=VX2}
C {ipin.sym} -800 -720 0 0 {name=p10 lab=VKA}

T {OUTP STACK} 100 -860 0 0 0.3 0.3 {}
T {50 ohm load as 4 x 200 ohm, 55.6 um wide: the 41 contacts of a head carry 49 mA held at 99.6% of their rating, and the loads heat by about 14.5 K on PRBS} 100 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -700 0 0 {name=RLP1 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 100 -670 0 1 {name=l2 lab=OUTP}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RLP2 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 200 -670 0 1 {name=l4 lab=OUTP}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RLP3 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -730 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} 300 -670 0 1 {name=l6 lab=OUTP}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RLP4 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 400 -670 0 1 {name=l8 lab=OUTP}

T {each level 2 x Nx=10, 1.9 mA per unit at 37.5 mA, near peak fT} 100 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -500 0 0 {name=Q3P_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 180 -500 0 0 {name=l10 lab=B3P}
C {lab_pin.sym} 220 -470 0 1 {name=l11 lab=X2P}
C {lab_pin.sym} 220 -500 0 1 {name=l12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q3P_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -530 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 380 -500 0 0 {name=l14 lab=B3P}
C {lab_pin.sym} 420 -470 0 1 {name=l15 lab=X2P}
C {lab_pin.sym} 420 -500 0 1 {name=l16 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q2P_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -330 0 1 {name=l17 lab=X2P}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=B2P}
C {lab_pin.sym} 220 -270 0 1 {name=l19 lab=X1P}
C {lab_pin.sym} 220 -300 0 1 {name=l20 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q2P_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -330 0 1 {name=l21 lab=X2P}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=B2P}
C {lab_pin.sym} 420 -270 0 1 {name=l23 lab=X1P}
C {lab_pin.sym} 420 -300 0 1 {name=l24 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q1P_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -130 0 1 {name=l25 lab=X1P}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=SWN}
C {lab_pin.sym} 220 -70 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 220 -100 0 1 {name=l28 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q1P_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -130 0 1 {name=l29 lab=X1P}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=SWN}
C {lab_pin.sym} 420 -70 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 -100 0 1 {name=l32 lab=GND}

T {1 mA keep-alive, four 5 um fingers copying the bias cell's reference; saturated above 0.5 V} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MKAP l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6}
C {lab_pin.sym} 620 -130 0 1 {name=l33 lab=X1P}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=VKA}
C {lab_pin.sym} 620 -70 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 620 -100 0 1 {name=l36 lab=GND}

T {dividers: k3 = 0.53 and k2 = 0.21 of the swing, 1.5 kohm each} -560 -760 0 0 0.2 0.2 {}
T {C across each arm with the cascode's Ccb holds the ratio at high frequency and supplies the cascode's base charge at turn-on. C22 takes Q2's Ccb to X2 and is rounded up against the turn-off overshoot. MIM bottom plates on B3 and B2, off the output} -560 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -600 0 0 {name=R31P w=2e-6 l=5.154e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -630 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} -200 -570 0 1 {name=l38 lab=B3P}
C {sg13g2_pr/cap_cmim.sym} -100 -600 0 0 {name=C31P model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -630 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} -100 -570 0 1 {name=l40 lab=B3P}
C {sg13g2_pr/rppd.sym} -200 -450 0 0 {name=R32P w=2e-6 l=5.846e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -480 0 1 {name=l41 lab=B3P}
C {lab_pin.sym} -200 -420 0 1 {name=l42 lab=VX3}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=C32P model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 1 {name=l43 lab=VX3}
C {lab_pin.sym} -100 -420 0 1 {name=l44 lab=B3P}
C {sg13g2_pr/rppd.sym} -400 -600 0 0 {name=R21P w=2e-6 l=8.846e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -630 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} -400 -570 0 1 {name=l46 lab=B2P}
C {sg13g2_pr/cap_cmim.sym} -300 -600 0 0 {name=C21P model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -630 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} -300 -570 0 1 {name=l48 lab=B2P}
C {sg13g2_pr/rppd.sym} -400 -450 0 0 {name=R22P w=2e-6 l=2.154e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -480 0 1 {name=l49 lab=B2P}
C {lab_pin.sym} -400 -420 0 1 {name=l50 lab=VX2}
C {sg13g2_pr/cap_cmim.sym} -300 -450 0 0 {name=C22P model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -480 0 1 {name=l51 lab=VX2}
C {lab_pin.sym} -300 -420 0 1 {name=l52 lab=B2P}

T {OUTN STACK} 1500 -860 0 0 0.3 0.3 {}
T {50 ohm load as 4 x 200 ohm, 55.6 um wide: the 41 contacts of a head carry 49 mA held at 99.6% of their rating, and the loads heat by about 14.5 K on PRBS} 1500 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -700 0 0 {name=RLN1 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -730 0 1 {name=r1 lab=VCC}
C {lab_pin.sym} 1500 -670 0 1 {name=r2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=RLN2 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -730 0 1 {name=r3 lab=VCC}
C {lab_pin.sym} 1600 -670 0 1 {name=r4 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1700 -700 0 0 {name=RLN3 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -730 0 1 {name=r5 lab=VCC}
C {lab_pin.sym} 1700 -670 0 1 {name=r6 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1800 -700 0 0 {name=RLN4 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -730 0 1 {name=r7 lab=VCC}
C {lab_pin.sym} 1800 -670 0 1 {name=r8 lab=OUTN}

T {each level 2 x Nx=10, 1.9 mA per unit at 37.5 mA, near peak fT} 1500 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -500 0 0 {name=Q3N_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 -530 0 1 {name=r9 lab=OUTN}
C {lab_pin.sym} 1580 -500 0 0 {name=r10 lab=B3N}
C {lab_pin.sym} 1620 -470 0 1 {name=r11 lab=X2N}
C {lab_pin.sym} 1620 -500 0 1 {name=r12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1800 -500 0 0 {name=Q3N_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1820 -530 0 1 {name=r13 lab=OUTN}
C {lab_pin.sym} 1780 -500 0 0 {name=r14 lab=B3N}
C {lab_pin.sym} 1820 -470 0 1 {name=r15 lab=X2N}
C {lab_pin.sym} 1820 -500 0 1 {name=r16 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 -300 0 0 {name=Q2N_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 -330 0 1 {name=r17 lab=X2N}
C {lab_pin.sym} 1580 -300 0 0 {name=r18 lab=B2N}
C {lab_pin.sym} 1620 -270 0 1 {name=r19 lab=X1N}
C {lab_pin.sym} 1620 -300 0 1 {name=r20 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1800 -300 0 0 {name=Q2N_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1820 -330 0 1 {name=r21 lab=X2N}
C {lab_pin.sym} 1780 -300 0 0 {name=r22 lab=B2N}
C {lab_pin.sym} 1820 -270 0 1 {name=r23 lab=X1N}
C {lab_pin.sym} 1820 -300 0 1 {name=r24 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 -100 0 0 {name=Q1N_A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 -130 0 1 {name=r25 lab=X1N}
C {lab_pin.sym} 1580 -100 0 0 {name=r26 lab=SWP}
C {lab_pin.sym} 1620 -70 0 1 {name=r27 lab=TAIL}
C {lab_pin.sym} 1620 -100 0 1 {name=r28 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=Q1N_B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1820 -130 0 1 {name=r29 lab=X1N}
C {lab_pin.sym} 1780 -100 0 0 {name=r30 lab=SWP}
C {lab_pin.sym} 1820 -70 0 1 {name=r31 lab=TAIL}
C {lab_pin.sym} 1820 -100 0 1 {name=r32 lab=GND}

T {1 mA keep-alive, four 5 um fingers copying the bias cell's reference; saturated above 0.5 V} 1960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MKAN l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6}
C {lab_pin.sym} 2020 -130 0 1 {name=r33 lab=X1N}
C {lab_pin.sym} 1980 -100 0 0 {name=r34 lab=VKA}
C {lab_pin.sym} 2020 -70 0 1 {name=r35 lab=GND}
C {lab_pin.sym} 2020 -100 0 1 {name=r36 lab=GND}

T {dividers: k3 = 0.53 and k2 = 0.21 of the swing, 1.5 kohm each} 840 -760 0 0 0.2 0.2 {}
T {C across each arm with the cascode's Ccb holds the ratio at high frequency and supplies the cascode's base charge at turn-on. C22 takes Q2's Ccb to X2 and is rounded up against the turn-off overshoot. MIM bottom plates on B3 and B2, off the output} 840 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=R31N w=2e-6 l=5.154e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 1 {name=r37 lab=OUTN}
C {lab_pin.sym} 1200 -570 0 1 {name=r38 lab=B3N}
C {sg13g2_pr/cap_cmim.sym} 1300 -600 0 0 {name=C31N model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=r39 lab=OUTN}
C {lab_pin.sym} 1300 -570 0 1 {name=r40 lab=B3N}
C {sg13g2_pr/rppd.sym} 1200 -450 0 0 {name=R32N w=2e-6 l=5.846e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -480 0 1 {name=r41 lab=B3N}
C {lab_pin.sym} 1200 -420 0 1 {name=r42 lab=VX3}
C {sg13g2_pr/cap_cmim.sym} 1300 -450 0 0 {name=C32N model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -480 0 1 {name=r43 lab=VX3}
C {lab_pin.sym} 1300 -420 0 1 {name=r44 lab=B3N}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=R21N w=2e-6 l=8.846e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -630 0 1 {name=r45 lab=OUTN}
C {lab_pin.sym} 1000 -570 0 1 {name=r46 lab=B2N}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=C21N model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=r47 lab=OUTN}
C {lab_pin.sym} 1100 -570 0 1 {name=r48 lab=B2N}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=R22N w=2e-6 l=2.154e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 0 1 {name=r49 lab=B2N}
C {lab_pin.sym} 1000 -420 0 1 {name=r50 lab=VX2}
C {sg13g2_pr/cap_cmim.sym} 1100 -450 0 0 {name=C22N model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 1 {name=r51 lab=VX2}
C {lab_pin.sym} 1100 -420 0 1 {name=r52 lab=B2N}
