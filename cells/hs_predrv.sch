v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VPD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=VTERM}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -20 0 0 {name=p7 lab=PDP}
C {opin.sym} -300 10 0 0 {name=p8 lab=PDN}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10u l=1.655u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VTERM}
T {50 ohm termination} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=10u l=1.655u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=VTERM}
T {50 ohm termination} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=PDN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=E1}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=GND}
T {Nx=4, 1.5 mA per unit when on} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=PDP}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=E2}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=GND}
T {Nx=4, 1.5 mA per unit when on} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=20u l=0.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=E1}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=CE}
T {10 ohm, small enough to switch 6 mA fully} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4 w=20u l=0.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l15 lab=E2}
C {lab_pin.sym} 0 290 0 1 {name=l16 lab=CE}
T {10 ohm, small enough to switch 6 mA fully} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R5 w=10u l=1.335u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 1 {name=l17 lab=VPD}
C {lab_pin.sym} 300 290 0 1 {name=l18 lab=PDP}
T {41.7 ohm, 250 mV at 6 mA} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R6 w=10u l=1.335u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=l19 lab=VPD}
C {lab_pin.sym} 600 290 0 1 {name=l20 lab=PDN}
T {41.7 ohm, 250 mV at 6 mA} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=CE}
C {lab_pin.sym} 880 260 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 920 290 0 1 {name=l23 lab=ES}
C {lab_pin.sym} 920 260 0 1 {name=l24 lab=GND}
T {Nx=6, 1 mA per unit, the density that QB in hs_bias copies} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R7 w=10u l=1.218u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l25 lab=ES}
C {lab_pin.sym} 1200 290 0 1 {name=l26 lab=GND}
T {38.7 ohm, 6.2 mA at 4.3 V (tt) from VBP, which follows 1/R5 and VCC; 10 um wide so that its head contacts carry 7.3 mA (fast_cold, 4.7 V) within their rating} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l27 lab=E1}
C {lab_pin.sym} 0 550 0 1 {name=l28 lab=E2}
T {0.7 pF across the degeneration: its zero with R3 and R4 is the chain's strongest bandwidth lever (about 0.6 GHz per 0.1 pF at slow_hot), so the whole driver keeps 10 GHz at slow_hot with the stage extracted. Not more: at 0.8 pF the small-signal zero equalises the model's crossings well beyond what the switching pre-driver does} -60 570 0 0 0.2 0.2 {}
