* hamstack ramp, reduced for the ramp post's tests
.option method=gear reltol=1e-4
vsup vcc 0 4.7

* DRIVER
xdut vcc 0 iref hs_driver
.subckt hs_driver VCC GND IREF
XQ0 NC0 VBN NE0 GND npn13G2 Nx=1
XQF0 NFC NB VPD GND npn13G2 Nx=10
XQF1 NFC NB VPD GND npn13G2 Nx=10
XMH NHD NHG NHS GND sg13_hv_nmos w=40u l=1u ng=8 m=1 as=12.5p ad=10p ps=55u pd=44u
XML NLD NLG GND GND sg13_lv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
.ends hs_driver

* TAIL PROBE
* The copy's devices see more stress than any of the driver's, and the post must not read them.
xprobe vcc_copy 0 vbn_copy tail_copy hs_probe
.subckt hs_probe VCC GND VBN TAIL
XQT TAIL VBN NAE GND npn13G2 Nx=1
XMP TAIL VBN GND GND sg13_lv_nmos w=10u l=1u ng=1 m=1 as=5p ad=5p ps=12u pd=12u
.ends hs_probe

.control
tran 2p 400n
.endc
.end
