* hs_outstage alone: levels, stress and bandwidth at tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../../build/cells/hs_outstage.spice
.temp 27
.option method=gear reltol=1e-4

.param vcc=4.5 vt=0.54 vbeka=0.77 vsw=1.47
.param k3=0.53 k2=0.21
.param a3='(2/3-k3)/(1-k3)' a2='(1/3-k2)/(1-k2)'
.param vx3='a3*(vcc-0.2) + (1-a3)*(vt + 3*vbeka)'
.param vx2='a2*(vcc-0.2) + (1-a2)*(vt + 1.5*vbeka)'

* SUPPLY AND BIAS
vsup vcc 0 {vcc}
vvx3 vx3 0 {vx3}
vvx2 vx2 0 {vx2}
itail tail 0 37.5m
ika vcc vka 250u
xmref vka vka 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6

* SWITCH DRIVE
vswp swp 0 pwl(0 {vsw-0.125} 100p {vsw-0.125} 133p {vsw} 600p {vsw} 633p {vsw-0.25} 1100p {vsw-0.25} 1133p {vsw} 1600p {vsw} 1633p {vsw-0.25}) ac 0.125
vswn swn 0 pwl(0 {vsw-0.125} 100p {vsw-0.125} 133p {vsw-0.25} 600p {vsw-0.25} 633p {vsw} 1100p {vsw} 1133p {vsw-0.25} 1600p {vsw-0.25} 1633p {vsw}) ac 0.125 180

* DUT AND LOADS
xdut vcc 0 swp swn tail outp outn vx3 vx2 vka hs_outstage
cpadp outp 0 50f
rmodp outp modp 50
cmodp modp 0 100f
cpadn outn 0 50f
rmodn outn modn 50
cmodn modn 0 100f

.control
set num_threads=1
op
print v(outp) v(outn) v(tail) v(xdut.x1p) v(xdut.x2p) v(xdut.b3p) v(xdut.b2p) v(xdut.x1n) v(xdut.x2n) v(xdut.b3n) v(xdut.b2n) v(vx3) v(vx2) v(vka)
print v(outp)-v(xdut.x2p) v(xdut.x2p)-v(xdut.x1p) v(xdut.x1p)-v(tail)
print v(outn)-v(xdut.x2n) v(xdut.x2n)-v(xdut.x1n) v(xdut.x1n)-v(tail)
print i(vsup) i(vvx3) i(vvx2)
ac dec 40 10meg 50g
let gain = db(v(outp)-v(outn))
meas ac g0 find gain at=100meg
let g3 = g0 - 3
meas ac bw when gain=g3 fall=1
meas ac gmax max gain
print g0 bw gmax
tran 0.5p 2.2n
let d = v(outp)-v(outn)
let vce3p = v(outp)-v(xdut.x2p)
let vce2p = v(xdut.x2p)-v(xdut.x1p)
let vce1p = v(xdut.x1p)-v(tail)
let vce3n = v(outn)-v(xdut.x2n)
let vce2n = v(xdut.x2n)-v(xdut.x1n)
let vce1n = v(xdut.x1n)-v(tail)
meas tran p3p max vce3p from=0.2n to=2.2n
meas tran p2p max vce2p from=0.2n to=2.2n
meas tran p1p max vce1p from=0.2n to=2.2n
meas tran m1p min vce1p from=0.2n to=2.2n
meas tran p3n max vce3n from=0.2n to=2.2n
meas tran p2n max vce2n from=0.2n to=2.2n
meas tran p1n max vce1n from=0.2n to=2.2n
meas tran m1n min vce1n from=0.2n to=2.2n
meas tran dhi avg d from=1.0n to=1.1n
meas tran dlo avg d from=1.5n to=1.6n
meas tran dmax max d from=1.1n to=1.6n
meas tran tmin min v(tail) from=0.2n to=2.2n
wrdata outstage_tt.txt d vce3p vce2p vce1p vce3n vce2n vce1n v(tail)
.endc
.end
