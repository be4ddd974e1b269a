* hamstack eye_min: PRBS7 at 14 Gb/s through the whole driver at the smallest setting
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/prbs7.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
* The EMF sits at zero differential for the first 100 ps, so the coupling capacitors
* charge to the common mode only and hold no bit level for the rest of the run.
xemf emfp emfn 0 prbs7_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

* SMALLEST SETTING
* SW1 tied to GND, SW0 left open
vsw1 sw1 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* COLLECTOR AND EMITTER OF EVERY NPN13G2, FOR THE STRESS FIGURES
save outp outn inp inn vcc i(vsup) i(viref)
save xdut.xbias.nc0 xdut.xbias.ne0 xdut.xbias.nhc xdut.vbn xdut.xbias.ns0 xdut.xbias.nes0
save xdut.xbias.nb xdut.xbias.n2 xdut.xbias.n1 xdut.xbias.nr xdut.xbias.nfc xdut.vpd
save xdut.xbias.nr1 xdut.xbias.nes1 xdut.xbias.nr2c xdut.xbias.vtrep xdut.xbias.ns3 xdut.xbias.ns3b
save xdut.xbias.ns3c xdut.xbias.nt2 xdut.pdn xdut.xpre.e1 xdut.pdp xdut.xpre.e2
save xdut.xpre.ce xdut.xpre.es xdut.swp xdut.swn xdut.xshift.ep xdut.xshift.en
save xdut.xout.x2p xdut.xout.x1p xdut.tail xdut.xout.x2n xdut.xout.x1n xdut.xtail.nat xdut.xtail.nae
tran 1p 27.6n 0 2p
wrdata eye.txt v(outp) v(outn) v(inp) v(inn) v(vcc) i(vsup) i(viref) v(xdut.xbias.nc0) v(xdut.xbias.ne0) v(xdut.xbias.nhc) v(xdut.vbn) v(xdut.xbias.ns0) v(xdut.xbias.nes0) v(xdut.xbias.nb) v(xdut.xbias.n2) v(xdut.xbias.n1) v(xdut.xbias.nr) v(xdut.xbias.nfc) v(xdut.vpd) v(xdut.xbias.nr1) v(xdut.xbias.nes1) v(xdut.xbias.nr2c) v(xdut.xbias.vtrep) v(xdut.xbias.ns3) v(xdut.xbias.ns3b) v(xdut.xbias.ns3c) v(xdut.xbias.nt2) v(xdut.pdn) v(xdut.xpre.e1) v(xdut.pdp) v(xdut.xpre.e2) v(xdut.xpre.ce) v(xdut.xpre.es) v(xdut.swp) v(xdut.swn) v(xdut.xshift.ep) v(xdut.xshift.en) v(xdut.xout.x2p) v(xdut.xout.x1p) v(xdut.tail) v(xdut.xout.x2n) v(xdut.xout.x1n) v(xdut.xtail.nat) v(xdut.xtail.nae)
.endc
.end
