v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VPD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=PDP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=PDN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -50 0 0 {name=p6 lab=SWP}
C {opin.sym} -300 -20 0 0 {name=p7 lab=SWN}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SWP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {Nx=8, 1 mA per unit into the pair's 0.35 pF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VPD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PDN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=SWN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=GND}
T {Nx=8, 1 mA per unit into the pair's 0.35 pF} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=nCP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=EP}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=GND}
T {Nx=8, 1 mA per unit} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=12u l=1.097u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=EP}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=GND}
T {29.6 ohm, 8 mA from VBN; 12 um wide so that its head contacts carry 8.3 mA at 79 % of their rating} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=nCN}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=EN}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=GND}
T {Nx=8, 1 mA per unit} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=12u l=1.097u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=EN}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=GND}
T {29.6 ohm, 8 mA from VBN} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RCP w=13.79u l=0.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l21 lab=SWP}
C {lab_pin.sym} 1800 30 0 1 {name=l22 lab=nCP}
T {14.5 ohm at the kit's least rppd length, 0.12 V at 8 mA: Q3 stays under 1.45 V at the fast, wcs-passive cold crossing at 4.7 V, where VPD is highest} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RCN w=13.79u l=0.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l23 lab=SWN}
C {lab_pin.sym} 2100 30 0 1 {name=l24 lab=nCN}
T {as RCP, for Q4} 2040 50 0 0 0.2 0.2 {}
