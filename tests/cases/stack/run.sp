* hamstack eye, flattened for the netlist reader test
.include cells.spice
.include emf.spice
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
vsup vcc 0 3.3
iiref vcc iref_src 200u
viref iref_src iref 0
iisw vcc isw_src 1m
visw isw_src isw 0

* SOURCE
xemf emfp emfn 0 prbs7_emf
rsrcp emfp inp 50
rsrcn emfn inn 50

* DRIVER
XDUT vcc 0 inp inn OUTP outn iref isw
+ hs_driver

.subckt hs_driver VCC GND INP INN OUTP OUTN IREF ISW
XQF VCC INP SWP GND npn13G2 Nx = 4   ; follower
XQF2 VCC INN SWN 0 npn13G2
+ Nx=4 $ second follower
xtail ISW TAIL GND hs_tail
xout VCC GND SWP SWN TAIL OUTP OUTN hs_outstage
rfp SWP GND 1k
rfn SWN GND 1k
.ends hs_driver

.control
set num_threads=1
* a control block names no devices
tran 1p 27.6n
.endc
.end
