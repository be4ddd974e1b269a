* swing case: one HV and one LV NMOS in the driver, the swing reference's seven devices, and a copy of the cell outside it
.subckt ref vcc gnd
xmi1 nad vset nat gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xmi2 nat vref nao gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xml1 nad nad vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xml2 nao nad vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xmf npg nao vref gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xmp1 npg npg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xmp2 npd npg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
.ends ref

.subckt cell vcc gnd a b c d
xmh a b gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xml c d gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
xtail vcc gnd ref
.ends cell

xdut vcc 0 na nb nc nd cell
xprobe vcc 0 pa pb pc pd cell
.end
