* The eye decks' shared run: PRBS7 transient, node lists for the stress figures

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* COLLECTOR AND EMITTER OF EVERY NPN13G2, FOR THE STRESS FIGURES
save outp outn inp inn vcc i(vsup) i(viref)
save xdut.xbias.nd0 xdut.xbias.nc0 xdut.xbias.ne0 xdut.xbias.nhc xdut.vbn xdut.xbias.ns0 xdut.xbias.nes0
save xdut.xbias.nb xdut.xbias.n2 xdut.xbias.n1 xdut.xbias.nr xdut.xbias.nfc xdut.vpd xdut.vpdr
save xdut.xbias.nr1 xdut.xbias.nes1 xdut.xbias.nr2c xdut.xbias.vtrep xdut.xbias.ns3 xdut.xbias.ns3b
save xdut.xbias.ns3c xdut.xbias.nt2 xdut.pdn xdut.xpre.e1 xdut.pdp xdut.xpre.e2
save xdut.xpre.ce xdut.xpre.es xdut.swp xdut.swn xdut.xshift.ep xdut.xshift.en
save xdut.xout.x2p xdut.xout.x1p xdut.tail xdut.xout.x2n xdut.xout.x1n xdut.xtail.nat xdut.xtail.nae
save xdut.xbias.nbc xdut.xbias.nbe xdut.xbias.nfb xdut.vbp xdut.xshift.ncp xdut.xshift.ncn

* TERMINALS OF EVERY MOS DEVICE, FOR THE MOS STRESS FIGURE
* The post fails on any MOS device of the netlist whose drain, gate or source is not listed here.
set mos_nodes = ( vcc xdut.vpd xdut.vka xdut.tailm xdut.xout.x1p xdut.xout.x1n )
set mos_nodes = ( $mos_nodes xdut.gndb xdut.gndt xdut.gndo )
set mos_nodes = ( $mos_nodes xdut.xbias.npg xdut.xbias.ns0 xdut.xbias.nb xdut.xbias.nkt )
set mos_nodes = ( $mos_nodes xdut.xtail.gate xdut.xtail.ref xdut.xtail.casc xdut.xtail.feed )
set mos_nodes = ( $mos_nodes xdut.xtail.nad xdut.xtail.nao xdut.xtail.nat xdut.xtail.vset xdut.xtail.vref )
set mos_nodes = ( $mos_nodes xdut.xtail.npg xdut.xtail.npd )
set mos_nodes = ( $mos_nodes xdut.vbp xdut.xbias.nas xdut.xbias.nad xdut.xbias.nbc xdut.xbias.vtp xdut.xbias.nbo )
save $mos_nodes

tran 1p 27.6n 0 2p
wrdata eye.txt v(outp) v(outn) v(inp) v(inn) v(vcc) i(vsup) i(viref) v(xdut.xbias.nd0) v(xdut.xbias.nc0) v(xdut.xbias.ne0) v(xdut.xbias.nhc) v(xdut.vbn) v(xdut.xbias.ns0) v(xdut.xbias.nes0) v(xdut.xbias.nb) v(xdut.xbias.n2) v(xdut.xbias.n1) v(xdut.xbias.nr) v(xdut.xbias.nfc) v(xdut.vpd) v(xdut.vpdr) v(xdut.xbias.nr1) v(xdut.xbias.nes1) v(xdut.xbias.nr2c) v(xdut.xbias.vtrep) v(xdut.xbias.ns3) v(xdut.xbias.ns3b) v(xdut.xbias.ns3c) v(xdut.xbias.nt2) v(xdut.pdn) v(xdut.xpre.e1) v(xdut.pdp) v(xdut.xpre.e2) v(xdut.xpre.ce) v(xdut.xpre.es) v(xdut.swp) v(xdut.swn) v(xdut.xshift.ep) v(xdut.xshift.en) v(xdut.xout.x2p) v(xdut.xout.x1p) v(xdut.tail) v(xdut.xout.x2n) v(xdut.xout.x1n) v(xdut.xtail.nat) v(xdut.xtail.nae) v(xdut.xbias.nbc) v(xdut.xbias.nbe) v(xdut.xbias.nfb) v(xdut.vbp) v(xdut.xshift.ncp) v(xdut.xshift.ncn)
wrdata mos.txt $mos_nodes
.endc
