v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -3300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 -3280 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -3260 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -3240 0 0 {name=p4 lab=SW1}
C {ipin.sym} -300 -3220 0 0 {name=p5 lab=SW0}
C {iopin.sym} -300 -3200 0 0 {name=p6 lab=TAIL}
T {SET STRING} -60 -2900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -2800 0 0 {name=RA1 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2830 0 1 {name=ls1 lab=VCC}
C {lab_pin.sym} 0 -2770 0 1 {name=ls2 lab=nS1}
T {2 kohm unit; 14 above VSET and 17 below it, so VSET is near 17/31 of VCC; with RB18, 2.477 V at 4.5 V} -60 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -2800 0 0 {name=RA2 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -2830 0 1 {name=ls3 lab=nS1}
C {lab_pin.sym} 420 -2770 0 1 {name=ls4 lab=nS2}
T {as RA1} 360 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -2800 0 0 {name=RA3 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -2830 0 1 {name=ls5 lab=nS2}
C {lab_pin.sym} 840 -2770 0 1 {name=ls6 lab=nS3}
T {as RA1} 780 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -2800 0 0 {name=RA4 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -2830 0 1 {name=ls7 lab=nS3}
C {lab_pin.sym} 1260 -2770 0 1 {name=ls8 lab=nS4}
T {as RA1} 1200 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 -2800 0 0 {name=RA5 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -2830 0 1 {name=ls9 lab=nS4}
C {lab_pin.sym} 1680 -2770 0 1 {name=ls10 lab=nS5}
T {as RA1} 1620 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -2800 0 0 {name=RA6 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -2830 0 1 {name=ls11 lab=nS5}
C {lab_pin.sym} 2100 -2770 0 1 {name=ls12 lab=nS6}
T {as RA1} 2040 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 -2800 0 0 {name=RA7 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -2830 0 1 {name=ls13 lab=nS6}
C {lab_pin.sym} 2520 -2770 0 1 {name=ls14 lab=nS7}
T {as RA1} 2460 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 -2800 0 0 {name=RA8 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -2830 0 1 {name=ls15 lab=nS7}
C {lab_pin.sym} 2940 -2770 0 1 {name=ls16 lab=nS8}
T {as RA1} 2880 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 -2800 0 0 {name=RA9 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -2830 0 1 {name=ls17 lab=nS8}
C {lab_pin.sym} 3360 -2770 0 1 {name=ls18 lab=nS9}
T {as RA1} 3300 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 -2800 0 0 {name=RA10 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -2830 0 1 {name=ls19 lab=nS9}
C {lab_pin.sym} 3780 -2770 0 1 {name=ls20 lab=nS10}
T {as RA1} 3720 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -2800 0 0 {name=RA11 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -2830 0 1 {name=ls21 lab=nS10}
C {lab_pin.sym} 4200 -2770 0 1 {name=ls22 lab=nS11}
T {as RA1} 4140 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -2800 0 0 {name=RA12 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 -2830 0 1 {name=ls23 lab=nS11}
C {lab_pin.sym} 4620 -2770 0 1 {name=ls24 lab=nS12}
T {as RA1} 4560 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 -2800 0 0 {name=RA13 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -2830 0 1 {name=ls25 lab=nS12}
C {lab_pin.sym} 5040 -2770 0 1 {name=ls26 lab=nS13}
T {as RA1} 4980 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5460 -2800 0 0 {name=RA14 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -2830 0 1 {name=ls27 lab=nS13}
C {lab_pin.sym} 5460 -2770 0 1 {name=ls28 lab=VSET}
T {as RA1} 5400 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5880 -2800 0 0 {name=RB1 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5880 -2830 0 1 {name=ls29 lab=VSET}
C {lab_pin.sym} 5880 -2770 0 1 {name=ls30 lab=nS14}
T {as RA1} 5820 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -2800 0 0 {name=RB2 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -2830 0 1 {name=ls31 lab=nS14}
C {lab_pin.sym} 6300 -2770 0 1 {name=ls32 lab=nS15}
T {as RA1} 6240 -2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -2540 0 0 {name=RB3 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2570 0 1 {name=ls33 lab=nS15}
C {lab_pin.sym} 0 -2510 0 1 {name=ls34 lab=nS16}
T {as RA1} -60 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -2540 0 0 {name=RB4 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -2570 0 1 {name=ls35 lab=nS16}
C {lab_pin.sym} 420 -2510 0 1 {name=ls36 lab=nS17}
T {as RA1} 360 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -2540 0 0 {name=RB5 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -2570 0 1 {name=ls37 lab=nS17}
C {lab_pin.sym} 840 -2510 0 1 {name=ls38 lab=nS18}
T {as RA1} 780 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -2540 0 0 {name=RB6 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -2570 0 1 {name=ls39 lab=nS18}
C {lab_pin.sym} 1260 -2510 0 1 {name=ls40 lab=nS19}
T {as RA1} 1200 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 -2540 0 0 {name=RB7 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -2570 0 1 {name=ls41 lab=nS19}
C {lab_pin.sym} 1680 -2510 0 1 {name=ls42 lab=nS20}
T {as RA1} 1620 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -2540 0 0 {name=RB8 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -2570 0 1 {name=ls43 lab=nS20}
C {lab_pin.sym} 2100 -2510 0 1 {name=ls44 lab=nS21}
T {as RA1} 2040 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 -2540 0 0 {name=RB9 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -2570 0 1 {name=ls45 lab=nS21}
C {lab_pin.sym} 2520 -2510 0 1 {name=ls46 lab=nS22}
T {as RA1} 2460 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 -2540 0 0 {name=RB10 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -2570 0 1 {name=ls47 lab=nS22}
C {lab_pin.sym} 2940 -2510 0 1 {name=ls48 lab=nS23}
T {as RA1} 2880 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 -2540 0 0 {name=RB11 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -2570 0 1 {name=ls49 lab=nS23}
C {lab_pin.sym} 3360 -2510 0 1 {name=ls50 lab=nS24}
T {as RA1} 3300 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 -2540 0 0 {name=RB12 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -2570 0 1 {name=ls51 lab=nS24}
C {lab_pin.sym} 3780 -2510 0 1 {name=ls52 lab=nS25}
T {as RA1} 3720 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -2540 0 0 {name=RB13 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -2570 0 1 {name=ls53 lab=nS25}
C {lab_pin.sym} 4200 -2510 0 1 {name=ls54 lab=nS26}
T {as RA1} 4140 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -2540 0 0 {name=RB14 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 -2570 0 1 {name=ls55 lab=nS26}
C {lab_pin.sym} 4620 -2510 0 1 {name=ls56 lab=nS27}
T {as RA1} 4560 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 -2540 0 0 {name=RB15 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -2570 0 1 {name=ls57 lab=nS27}
C {lab_pin.sym} 5040 -2510 0 1 {name=ls58 lab=nS28}
T {as RA1} 4980 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5460 -2540 0 0 {name=RB16 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -2570 0 1 {name=ls59 lab=nS28}
C {lab_pin.sym} 5460 -2510 0 1 {name=ls60 lab=nS29}
T {as RA1} 5400 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5880 -2540 0 0 {name=RB17 w=2e-6 l=15.161e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5880 -2570 0 1 {name=ls61 lab=nS29}
C {lab_pin.sym} 5880 -2510 0 1 {name=ls62 lab=nS30}
T {as RA1} 5820 -2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -2540 0 0 {name=RB18 w=2e-6 l=1.977e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -2570 0 1 {name=ls63 lab=nS30}
C {lab_pin.sym} 6300 -2510 0 1 {name=ls64 lab=GND}
T {291 ohm trim, 0.146 of a unit: VSET = 0.5505 VCC, which lifts every setting by the 0.4 % that the base currents and the off side take at tt} 6240 -2490 0 0 0.2 0.2 {}
T {REFERENCE RESISTOR} -60 -2120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -2020 0 0 {name=RR1 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2050 0 1 {name=l33 lab=VREF}
C {lab_pin.sym} 0 -1990 0 1 {name=l34 lab=nR1}
T {one load segment of hs_outstage (200 ohm, same w and l as RLP1); 12 make R_ref = 2.4 kohm, so I_ref = VSET/R_ref and the swing are ratios of like resistors} -60 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -2020 0 0 {name=RR2 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -2050 0 1 {name=l35 lab=nR1}
C {lab_pin.sym} 420 -1990 0 1 {name=l36 lab=nR2}
T {as RR1} 360 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -2020 0 0 {name=RR3 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -2050 0 1 {name=l37 lab=nR2}
C {lab_pin.sym} 840 -1990 0 1 {name=l38 lab=nR3}
T {as RR1} 780 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -2020 0 0 {name=RR4 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -2050 0 1 {name=l39 lab=nR3}
C {lab_pin.sym} 1260 -1990 0 1 {name=l40 lab=nR4}
T {as RR1} 1200 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 -2020 0 0 {name=RR5 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -2050 0 1 {name=l41 lab=nR4}
C {lab_pin.sym} 1680 -1990 0 1 {name=l42 lab=nR5}
T {as RR1} 1620 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -2020 0 0 {name=RR6 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -2050 0 1 {name=l43 lab=nR5}
C {lab_pin.sym} 2100 -1990 0 1 {name=l44 lab=nR6}
T {as RR1} 2040 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 -2020 0 0 {name=RR7 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -2050 0 1 {name=l45 lab=nR6}
C {lab_pin.sym} 2520 -1990 0 1 {name=l46 lab=nR7}
T {as RR1} 2460 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 -2020 0 0 {name=RR8 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -2050 0 1 {name=l47 lab=nR7}
C {lab_pin.sym} 2940 -1990 0 1 {name=l48 lab=nR8}
T {as RR1} 2880 -1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1760 0 0 {name=RR9 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1790 0 1 {name=l49 lab=nR8}
C {lab_pin.sym} 0 -1730 0 1 {name=l50 lab=nR9}
T {as RR1} -60 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -1760 0 0 {name=RR10 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -1790 0 1 {name=l51 lab=nR9}
C {lab_pin.sym} 420 -1730 0 1 {name=l52 lab=nR10}
T {as RR1} 360 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -1760 0 0 {name=RR11 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -1790 0 1 {name=l53 lab=nR10}
C {lab_pin.sym} 840 -1730 0 1 {name=l54 lab=nR11}
T {as RR1} 780 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -1760 0 0 {name=RR12 w=13.9e-6 l=10.43e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -1790 0 1 {name=l55 lab=nR11}
C {lab_pin.sym} 1260 -1730 0 1 {name=l56 lab=GND}
T {as RR1} 1200 -1710 0 0 0.2 0.2 {}
T {SETTING INJECTION} 1620 -1860 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1680 -1760 0 0 {name=RJ0 w=2e-6 l=179.08e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -1790 0 1 {name=l57 lab=SW0}
C {lab_pin.sym} 1680 -1730 0 1 {name=l58 lab=VREF}
T {23.2 kohm, width of the string unit; SW0 tied to VCC injects (VCC - VREF)/RJ0, I_ref/12 and 1 % more for the base currents, one 0.30 V step; open, SW0 rests at VREF and carries nothing} 1620 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -1760 0 0 {name=RJ1 w=2e-6 l=89.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -1790 0 1 {name=l201 lab=SW1}
C {lab_pin.sym} 2100 -1730 0 1 {name=l202 lab=VREF}
T {11.6 kohm, as RJ0 at half its length; SW1 tied to VCC injects I_ref/6 and 1 % more, two steps; open, SW1 rests at VREF} 2040 -1710 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER AND FOLLOWER} -60 -1340 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -1240 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -1270 0 1 {name=l59 lab=nAT}
C {lab_pin.sym} -20 -1240 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 20 -1210 0 1 {name=l61 lab=nAE}
C {lab_pin.sym} 20 -1240 0 1 {name=l62 lab=GND}
T {tail, half IREF from VBN; VSET is the same at every setting, so its Vce is too: 0.75 V at the slow corners and 4.3 V, up to 1.10 V at 4.7 V} -60 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -1240 0 0 {name=RET w=2e-6 l=22.88e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -1270 0 1 {name=l63 lab=nAE}
C {lab_pin.sym} 420 -1210 0 1 {name=l64 lab=GND}
T {3 kohm, twice R0 of hs_bias} 360 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -1240 0 0 {name=MI1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10p ad=5p ps=42u pd=21u}
C {lab_pin.sym} 860 -1270 0 1 {name=l65 lab=nAD}
C {lab_pin.sym} 820 -1240 0 0 {name=l66 lab=VSET}
C {lab_pin.sym} 860 -1210 0 1 {name=l67 lab=nAT}
C {lab_pin.sym} 860 -1240 0 1 {name=l68 lab=GND}
T {pair at 50 uA; L=2u for loop gain, so VREF sits within 0.13 % of VSET} 780 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -1240 0 0 {name=MI2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10p ad=5p ps=42u pd=21u}
C {lab_pin.sym} 1280 -1270 0 1 {name=l69 lab=nAO}
C {lab_pin.sym} 1240 -1240 0 0 {name=l70 lab=VREF}
C {lab_pin.sym} 1280 -1210 0 1 {name=l71 lab=nAT}
C {lab_pin.sym} 1280 -1240 0 1 {name=l72 lab=GND}
T {as MI1} 1200 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1240 0 0 {name=ML1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10p ad=5p ps=42u pd=21u}
C {lab_pin.sym} 1700 -1210 0 1 {name=l73 lab=nAD}
C {lab_pin.sym} 1660 -1240 0 0 {name=l74 lab=nAD}
C {lab_pin.sym} 1700 -1270 0 1 {name=l75 lab=VCC}
C {lab_pin.sym} 1700 -1240 0 1 {name=l76 lab=VCC}
T {mirror load; W/L=20, so its Vdsat leaves ML2 at least 0.36 V beyond saturation where MF takes the most Vgs (slow, hot, 4.3 V); at 10u/2u it had 0.10 V} 1620 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1240 0 0 {name=ML2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10p ad=5p ps=42u pd=21u}
C {lab_pin.sym} 2120 -1210 0 1 {name=l77 lab=nAO}
C {lab_pin.sym} 2080 -1240 0 0 {name=l78 lab=nAD}
C {lab_pin.sym} 2120 -1270 0 1 {name=l79 lab=VCC}
C {lab_pin.sym} 2120 -1240 0 1 {name=l80 lab=VCC}
T {as ML1} 2040 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -1240 0 0 {name=CC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -1270 0 1 {name=l81 lab=nAO}
C {lab_pin.sym} 2520 -1210 0 1 {name=l82 lab=GND}
T {1 pF, the dominant pole; VREF follows VSET to 30 to 47 MHz with no peaking over the locked corners} 2460 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -1240 0 0 {name=MF l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=110p ad=100p ps=451u pd=410u}
C {lab_pin.sym} 2960 -1270 0 1 {name=l83 lab=nPG}
C {lab_pin.sym} 2920 -1240 0 0 {name=l84 lab=nAO}
C {lab_pin.sym} 2960 -1210 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 2960 -1240 0 1 {name=l86 lab=GND}
T {forces VSET across R_ref; wide, for the least Vgs, so nAO leaves ML2 room at slow_hot and 4.3 V; carries 0.75 to 1 of I_ref over the settings} 2880 -1190 0 0 0.2 0.2 {}
T {MIRROR INTO THE TAIL MIRROR} -60 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -720 0 0 {name=MP1 l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=110p ad=100p ps=451u pd=410u}
C {lab_pin.sym} 20 -690 0 1 {name=l87 lab=nPG}
C {lab_pin.sym} -20 -720 0 0 {name=l88 lab=nPG}
C {lab_pin.sym} 20 -750 0 1 {name=l89 lab=VCC}
C {lab_pin.sym} 20 -720 0 1 {name=l90 lab=VCC}
T {1.14 to 1.31 V Vsg at 1 mA; L=2u for the output conductance} -60 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -720 0 0 {name=MP2 l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=110p ad=100p ps=451u pd=410u}
C {lab_pin.sym} 440 -690 0 1 {name=l91 lab=nPD}
C {lab_pin.sym} 400 -720 0 0 {name=l92 lab=nPG}
C {lab_pin.sym} 440 -750 0 1 {name=l93 lab=VCC}
C {lab_pin.sym} 440 -720 0 1 {name=l94 lab=VCC}
T {as MP1, 1:1} 360 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -720 0 0 {name=RD w=2e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -750 0 1 {name=l95 lab=nPD}
C {lab_pin.sym} 840 -690 0 1 {name=l96 lab=FEED}
T {2.2 kohm drops about VSET at the largest setting, so MP2 stays within 3.6 V at every setting} 780 -670 0 0 0.2 0.2 {}
T {I_ref = VSET/R_ref. VSET is a fixed share of VCC that no pin touches, so the swing follows VCC by its own ratio and is flat over the rppd corner and temperature. Each pin is tied to VCC or left open. A tied pin injects (VCC - VREF)/RJ into VREF, so MF and the tail carry less; an open pin rests at VREF through its RJ and carries nothing. Settings, with the ideal swing at 4.5 V: both open 3.60 V (default, largest); SW0 tied 3.30 V; SW1 tied 3.00 V; both tied 2.70 V} -300 -3150 0 0 0.25 0.25 {}
T {The loop has no zero-current state: QT is biased from VBN, which the IREF pin sets, and with VREF at 0 V the amplifier drives MF fully on} -300 -3100 0 0 0.25 0.25 {}
T {TAIL MIRROR} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=2.81u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l97 lab=FEED}
C {lab_pin.sym} 0 30 0 1 {name=l98 lab=GATE}
T {200 ohm sets main Vds near 0.27 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MRC l=0.5u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=36.4p ad=30.4p ps=204.8u pd=164u}
C {lab_pin.sym} 320 -30 0 1 {name=l99 lab=GATE}
C {lab_pin.sym} 280 0 0 0 {name=l100 lab=FEED}
C {lab_pin.sym} 320 30 0 1 {name=l101 lab=REF}
C {lab_pin.sym} 320 0 0 1 {name=l102 lab=GND}
T {8 x 20u, L=0.5u, reference cascode, scaled with MC1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 620 -30 0 1 {name=l103 lab=REF}
C {lab_pin.sym} 580 0 0 0 {name=l104 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l105 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l106 lab=GND}
T {8 x 10u, L=1u, low Vdsat at 1 mA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC1 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 920 -30 0 1 {name=l107 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l108 lab=FEED}
C {lab_pin.sym} 920 30 0 1 {name=l109 lab=CASC}
C {lab_pin.sym} 920 0 0 1 {name=l110 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC2 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 1220 -30 0 1 {name=l111 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l112 lab=FEED}
C {lab_pin.sym} 1220 30 0 1 {name=l113 lab=CASC}
C {lab_pin.sym} 1220 0 0 1 {name=l114 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC3 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 1520 -30 0 1 {name=l115 lab=TAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l116 lab=FEED}
C {lab_pin.sym} 1520 30 0 1 {name=l117 lab=CASC}
C {lab_pin.sym} 1520 0 0 1 {name=l118 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC4 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 20 230 0 1 {name=l119 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l120 lab=FEED}
C {lab_pin.sym} 20 290 0 1 {name=l121 lab=CASC}
C {lab_pin.sym} 20 260 0 1 {name=l122 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MC5 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 320 230 0 1 {name=l123 lab=TAIL}
C {lab_pin.sym} 280 260 0 0 {name=l124 lab=FEED}
C {lab_pin.sym} 320 290 0 1 {name=l125 lab=CASC}
C {lab_pin.sym} 320 260 0 1 {name=l126 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MC6 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 620 230 0 1 {name=l127 lab=TAIL}
C {lab_pin.sym} 580 260 0 0 {name=l128 lab=FEED}
C {lab_pin.sym} 620 290 0 1 {name=l129 lab=CASC}
C {lab_pin.sym} 620 260 0 1 {name=l130 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MC7 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 920 230 0 1 {name=l131 lab=TAIL}
C {lab_pin.sym} 880 260 0 0 {name=l132 lab=FEED}
C {lab_pin.sym} 920 290 0 1 {name=l133 lab=CASC}
C {lab_pin.sym} 920 260 0 1 {name=l134 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MC8 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 1220 230 0 1 {name=l135 lab=TAIL}
C {lab_pin.sym} 1180 260 0 0 {name=l136 lab=FEED}
C {lab_pin.sym} 1220 290 0 1 {name=l137 lab=CASC}
C {lab_pin.sym} 1220 260 0 1 {name=l138 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MC9 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 1520 230 0 1 {name=l139 lab=TAIL}
C {lab_pin.sym} 1480 260 0 0 {name=l140 lab=FEED}
C {lab_pin.sym} 1520 290 0 1 {name=l141 lab=CASC}
C {lab_pin.sym} 1520 260 0 1 {name=l142 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MC10 l=0.5u w=600u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=120p ad=114p ps=656u pd=615.2u}
C {lab_pin.sym} 20 490 0 1 {name=l143 lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=l144 lab=FEED}
C {lab_pin.sym} 20 550 0 1 {name=l145 lab=CASC}
C {lab_pin.sym} 20 520 0 1 {name=l146 lab=GND}
T {40 x 15u, ten make 37.5 x MRC; wide, so the tail holds 2 % down to TAIL = 0.40 V at the largest setting, ss and 85 C} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M1 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 320 490 0 1 {name=l147 lab=CASC}
C {lab_pin.sym} 280 520 0 0 {name=l148 lab=GATE}
C {lab_pin.sym} 320 550 0 1 {name=l149 lab=GND}
C {lab_pin.sym} 320 520 0 1 {name=l150 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M2 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 620 490 0 1 {name=l151 lab=CASC}
C {lab_pin.sym} 580 520 0 0 {name=l152 lab=GATE}
C {lab_pin.sym} 620 550 0 1 {name=l153 lab=GND}
C {lab_pin.sym} 620 520 0 1 {name=l154 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M3 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 920 490 0 1 {name=l155 lab=CASC}
C {lab_pin.sym} 880 520 0 0 {name=l156 lab=GATE}
C {lab_pin.sym} 920 550 0 1 {name=l157 lab=GND}
C {lab_pin.sym} 920 520 0 1 {name=l158 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M4 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1220 490 0 1 {name=l159 lab=CASC}
C {lab_pin.sym} 1180 520 0 0 {name=l160 lab=GATE}
C {lab_pin.sym} 1220 550 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 1220 520 0 1 {name=l162 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M5 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1520 490 0 1 {name=l163 lab=CASC}
C {lab_pin.sym} 1480 520 0 0 {name=l164 lab=GATE}
C {lab_pin.sym} 1520 550 0 1 {name=l165 lab=GND}
C {lab_pin.sym} 1520 520 0 1 {name=l166 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M6 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 20 750 0 1 {name=l167 lab=CASC}
C {lab_pin.sym} -20 780 0 0 {name=l168 lab=GATE}
C {lab_pin.sym} 20 810 0 1 {name=l169 lab=GND}
C {lab_pin.sym} 20 780 0 1 {name=l170 lab=GND}
T {30 x 10u, ten make 37.5 x MR} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M7 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 320 750 0 1 {name=l171 lab=CASC}
C {lab_pin.sym} 280 780 0 0 {name=l172 lab=GATE}
C {lab_pin.sym} 320 810 0 1 {name=l173 lab=GND}
C {lab_pin.sym} 320 780 0 1 {name=l174 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M8 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 620 750 0 1 {name=l175 lab=CASC}
C {lab_pin.sym} 580 780 0 0 {name=l176 lab=GATE}
C {lab_pin.sym} 620 810 0 1 {name=l177 lab=GND}
C {lab_pin.sym} 620 780 0 1 {name=l178 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M9 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 920 750 0 1 {name=l179 lab=CASC}
C {lab_pin.sym} 880 780 0 0 {name=l180 lab=GATE}
C {lab_pin.sym} 920 810 0 1 {name=l181 lab=GND}
C {lab_pin.sym} 920 780 0 1 {name=l182 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M10 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1220 750 0 1 {name=l183 lab=CASC}
C {lab_pin.sym} 1180 780 0 0 {name=l184 lab=GATE}
C {lab_pin.sym} 1220 810 0 1 {name=l185 lab=GND}
C {lab_pin.sym} 1220 780 0 1 {name=l186 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1140 830 0 0 0.2 0.2 {}
T {Wide-swing cascode: the R1 drop holds both main devices near 0.27 V, so TAIL may fall to 0.4 V} -300 -40 0 0 0.25 0.25 {}
