* stand-in stimulus for the netlist reader test
.subckt prbs7_emf p n ref
vp p ref pwl(0 0 1e-10 0
+ 1.33e-10 0.25)
vn n ref pwl(0 0 1e-10 0 1.33e-10 -0.25)
.ends prbs7_emf
