v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ISW}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=TAIL}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=GND}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=2.81u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ISW}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=GATE}
T {200 ohm sets main Vds near 0.27 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MRC l=0.5u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=27.3p ad=22.8p ps=153.6u pd=123u}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=ISW}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=REF}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=GND}
T {8 x 15u, L=0.5u, reference cascode} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=REF}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {8 x 10u, L=1u, low Vdsat at 1 mA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC1 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ISW}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=CASC}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC2 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=ISW}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=CASC}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC3 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=ISW}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=CASC}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC4 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=ISW}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=CASC}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MC5 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=ISW}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=CASC}
C {lab_pin.sym} 320 260 0 1 {name=l30 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MC6 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=ISW}
C {lab_pin.sym} 620 290 0 1 {name=l33 lab=CASC}
C {lab_pin.sym} 620 260 0 1 {name=l34 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MC7 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 880 260 0 0 {name=l36 lab=ISW}
C {lab_pin.sym} 920 290 0 1 {name=l37 lab=CASC}
C {lab_pin.sym} 920 260 0 1 {name=l38 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MC8 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=ISW}
C {lab_pin.sym} 1220 290 0 1 {name=l41 lab=CASC}
C {lab_pin.sym} 1220 260 0 1 {name=l42 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MC9 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1480 260 0 0 {name=l44 lab=ISW}
C {lab_pin.sym} 1520 290 0 1 {name=l45 lab=CASC}
C {lab_pin.sym} 1520 260 0 1 {name=l46 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MC10 l=0.5u w=450u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=90p ad=85.5p ps=492u pd=461.4u}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=ISW}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=CASC}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=GND}
T {30 x 15u, ten make 37.5 x MRC} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M1 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 320 490 0 1 {name=l51 lab=CASC}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=GATE}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 320 520 0 1 {name=l54 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M2 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 620 490 0 1 {name=l55 lab=CASC}
C {lab_pin.sym} 580 520 0 0 {name=l56 lab=GATE}
C {lab_pin.sym} 620 550 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 620 520 0 1 {name=l58 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M3 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 920 490 0 1 {name=l59 lab=CASC}
C {lab_pin.sym} 880 520 0 0 {name=l60 lab=GATE}
C {lab_pin.sym} 920 550 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 920 520 0 1 {name=l62 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M4 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1220 490 0 1 {name=l63 lab=CASC}
C {lab_pin.sym} 1180 520 0 0 {name=l64 lab=GATE}
C {lab_pin.sym} 1220 550 0 1 {name=l65 lab=GND}
C {lab_pin.sym} 1220 520 0 1 {name=l66 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M5 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1520 490 0 1 {name=l67 lab=CASC}
C {lab_pin.sym} 1480 520 0 0 {name=l68 lab=GATE}
C {lab_pin.sym} 1520 550 0 1 {name=l69 lab=GND}
C {lab_pin.sym} 1520 520 0 1 {name=l70 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M6 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=CASC}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=GATE}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=GND}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=GND}
T {30 x 10u, ten make 37.5 x MR} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M7 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=CASC}
C {lab_pin.sym} 280 780 0 0 {name=l76 lab=GATE}
C {lab_pin.sym} 320 810 0 1 {name=l77 lab=GND}
C {lab_pin.sym} 320 780 0 1 {name=l78 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M8 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 620 750 0 1 {name=l79 lab=CASC}
C {lab_pin.sym} 580 780 0 0 {name=l80 lab=GATE}
C {lab_pin.sym} 620 810 0 1 {name=l81 lab=GND}
C {lab_pin.sym} 620 780 0 1 {name=l82 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M9 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 920 750 0 1 {name=l83 lab=CASC}
C {lab_pin.sym} 880 780 0 0 {name=l84 lab=GATE}
C {lab_pin.sym} 920 810 0 1 {name=l85 lab=GND}
C {lab_pin.sym} 920 780 0 1 {name=l86 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M10 l=1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 1220 750 0 1 {name=l87 lab=CASC}
C {lab_pin.sym} 1180 780 0 0 {name=l88 lab=GATE}
C {lab_pin.sym} 1220 810 0 1 {name=l89 lab=GND}
C {lab_pin.sym} 1220 780 0 1 {name=l90 lab=GND}
T {30 x 10u, ten make 37.5 x MR} 1140 830 0 0 0.2 0.2 {}
T {Wide-swing cascode: the R1 drop holds both main devices near 0.27 V, so TAIL may fall to 0.4 V} -300 -320 0 0 0.25 0.25 {}
