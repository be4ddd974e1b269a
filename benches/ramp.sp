* hamstack ramp: VCC and IREF from 0 V, npn and MOS stress and tail settling at power-up
.include $ROOT/cells/hs_driver.spice
.option method=gear reltol=1e-4

* RAMP AND RUN LENGTH
* tramp is the supply's rise from 0 V to {vdd}; tsettle is the run after it. The tail
* settles within 62 ns at every corner, and the post takes its final value from the
* last 50 ns, which must be flat, so 150 ns leaves a margin and no more.
.param tramp = 100n
.param tsettle = 150n
vramp_time ramp_time 0 {tramp}
vsettle_time settle_time 0 {tsettle}

* SOURCE EMF, INPUT HELD AT ONE BIT LEVEL
* A held level keeps one side of the stack off for the whole ramp, the side whose
* levels split the largest Vce, and leaves TAIL still, so the tail settles to one value.
* The coupling capacitors are shorted and each EMF rides on VTERM, because coupling
* capacitors charged at 0 V would hold the bit level instead of passing it: the pins
* see the level of a run of equal bits at every instant of the ramp.
rholdp srcp inp 1m
rholdn srcn inn 1m
bemfp emfp 0 v = v(xdut.vterm) + 0.25 * v(vcc) / {vdd}
bemfn emfn 0 v = v(xdut.vterm) - 0.25 * v(vcc) / {vdd}

* SUPPLY, REFERENCES, DRIVER AND LOADS
* SW1 and SW0 stay open, the default setting.
.include $ROOT/benches/driver_fixture.sp

* TAIL CURRENT
* The driver's TAIL net has no probe, so a second hs_tail sees the driver's own VBN and
* TAIL levels and the same ramping supply, and its TAIL current is measured. The copy
* has a supply of its own, so the driver's supply current stays its own.
esup_copy vcc_copy 0 vcc 0 1
xprobe vcc_copy 0 vbn_copy sw1_copy sw0_copy tail_copy hs_tail
evbn vbn_copy 0 xdut.vbnt xdut.gndt 1
etail tail_copy 0 xdut.tailm xdut.gndt 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RAMPS ON THE SAME BREAKPOINTS
* The fixture's sources become ramps here, so the driver is wired exactly as in the
* other benches. IREF starts from 0 A with VCC: a fixed 200 uA from 0 V stops the run
* at its first point.
let vdd_dc = @vsup[dc]
let iref_dc = @iiref[dc]
let t_ramp = @vramp_time[dc]
let t_stop = t_ramp + @vsettle_time[dc]
alter @vsup[pwl] = [ 0 0 $&t_ramp $&vdd_dc ]
alter @iiref[pwl] = [ 0 0 $&t_ramp $&iref_dc ]

* COLLECTOR AND EMITTER OF EVERY NPN13G2 OF THE DRIVER
* The same list as the eye decks' run; the post fails on any npn13G2 of hs_driver
* whose collector or emitter is missing here.
set npn_nodes = ( vcc outp outn xdut.xbias.nd0 xdut.xbias.nc0 xdut.xbias.ne0 xdut.xbias.nhc xdut.vbn xdut.xbias.ns0 xdut.xbias.nes0 )
set npn_nodes = ( $npn_nodes xdut.xbias.nb xdut.xbias.n2 xdut.xbias.n1 xdut.xbias.nr xdut.xbias.nfc xdut.vpd xdut.vpdr )
set npn_nodes = ( $npn_nodes xdut.xbias.nr1 xdut.xbias.nes1 xdut.xbias.nr2c xdut.xbias.vtrep xdut.xbias.ns3 xdut.xbias.ns3b )
set npn_nodes = ( $npn_nodes xdut.xbias.ns3c xdut.xbias.nt2 xdut.pdn xdut.xpre.e1 xdut.pdp xdut.xpre.e2 )
set npn_nodes = ( $npn_nodes xdut.xpre.ce xdut.xpre.es xdut.swp xdut.swn xdut.xshift.ep xdut.xshift.en )
set npn_nodes = ( $npn_nodes xdut.xout.x2p xdut.xout.x1p xdut.tail xdut.xout.x2n xdut.xout.x1n xdut.xtail.nat xdut.xtail.nae )
set npn_nodes = ( $npn_nodes xdut.vbp xdut.xbias.nbc xdut.xbias.nbe xdut.xbias.nfb xdut.xshift.ncp xdut.xshift.ncn )
save $npn_nodes i(etail)

* TERMINALS OF EVERY MOS DEVICE OF THE DRIVER
* The eye decks' list. The probe's hs_tail is left out, and the post reads xdut only.
set mos_nodes = ( vcc xdut.vpd xdut.vka xdut.tailm xdut.xout.x1p xdut.xout.x1n )
set mos_nodes = ( $mos_nodes xdut.gndb xdut.gndt xdut.gndo )
set mos_nodes = ( $mos_nodes xdut.xbias.npg xdut.xbias.ns0 xdut.xbias.nb xdut.xbias.nkt )
set mos_nodes = ( $mos_nodes xdut.xtail.gate xdut.xtail.ref xdut.xtail.casc xdut.xtail.feed )
set mos_nodes = ( $mos_nodes xdut.xtail.nad xdut.xtail.nao xdut.xtail.nat xdut.xtail.vset xdut.xtail.vref )
set mos_nodes = ( $mos_nodes xdut.xtail.npg xdut.xtail.npd )
set mos_nodes = ( $mos_nodes xdut.vbp xdut.xbias.nas xdut.xbias.nad xdut.xbias.nbc xdut.xbias.vtp xdut.xbias.nbo )
save $mos_nodes

* A 10 ps ceiling keeps a corner to about a minute.
tran 2p $&t_stop 0 10p

* The run must reach its end, or the post would read a cut ramp.
let t_last = time[length(time) - 1]
if t_last < t_stop * 0.99999
  echo "ramp bench: transient stopped at $&t_last s"
else
  let tail_current = -i(etail)
  wrdata ramp.txt $npn_nodes tail_current
  wrdata mos.txt $mos_nodes
end
.endc
.end
