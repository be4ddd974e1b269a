* swing case: one HV and one LV NMOS in the driver, and a copy of the cell outside it
.subckt cell vcc gnd a b c d
xmh a b gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xml c d gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
.ends cell

xdut vcc 0 na nb nc nd cell
xprobe vcc 0 pa pb pc pd cell
.end
