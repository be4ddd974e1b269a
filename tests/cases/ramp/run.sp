* hamstack ramp, reduced for the ramp post's tests
.option method=gear reltol=1e-4
vsup vcc 0 4.7

* DRIVER
xdut vcc 0 iref hs_driver
.subckt hs_driver VCC GND IREF
XQ0 NC0 VBN NE0 GND npn13G2 Nx=1
XQF0 NFC NB VPD GND npn13G2 Nx=10
XQF1 NFC NB VPD GND npn13G2 Nx=10
.ends hs_driver

* TAIL PROBE
* The copy's device sees more Vce than any of the driver's, and the post must not read it.
xprobe vcc_copy 0 vbn_copy tail_copy hs_probe
.subckt hs_probe VCC GND VBN TAIL
XQT TAIL VBN NAE GND npn13G2 Nx=1
.ends hs_probe

.control
tran 2p 400n
.endc
.end
