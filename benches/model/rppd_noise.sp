* hamstack model: thermal noise of a lone rppd against 4kTR
.include @HEADER@
.option sparse

* LOAD RESISTOR OF THE OUTPUT STAGE
* The 1 uA sense current gives the resistance from the operating point.
xr node 0 0 rppd w=11.5e-6 l=8.58e-6 m=1 b=0
isense 0 node dc 1u ac 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
let resistance = v(node) / 1u
print resistance > @RUN@_op.txt
noise v(node) isense dec 10 10meg 1g
setplot noise1
wrdata @RUN@_density.txt onoise_spectrum
.endc
.end
