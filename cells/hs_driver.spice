* hs_driver: hamstack modulator driver, leaves wired with estimated route loads and resistances

.subckt hs_driver VCC GND INP INN OUTP OUTN IREF SW1 SW0

* BLOCKS
* Each block returns to the GND pin on its own strap, and the nets that carry current
* between blocks reach their far ends through the route resistances below, so the
* benches see the drops that extraction (capacitance only) cannot.
xbias VCC GNDB IREF VPD VTERM VBN VX3 VX2 VKA VBP hs_bias
xpre VPDR GNDP INP INN VTERM VBPP PDP PDN hs_predrv
xshift VPDR GNDL PDP PDN VBNS SWP SWN hs_lvlshift
xtail VCC GNDT VBNT SW1 SW0 TAILM hs_tail
xout VCC GNDO SWP SWN TAIL OUTP OUTN VX3 VX2 VKA hs_outstage

* ROUTE RESISTANCES
* Sheet resistance of the kit's extraction deck: TopMetal1 18 mohm/sq, Metal3 88 mohm/sq.
* Floorplan: the GND pad beside hs_outstage and hs_tail, which carry the tail; hs_lvlshift,
* hs_predrv and hs_bias farther along the supply edge. Drops are at the largest currents.
rr_vpd VPD VPDR 0.18      $ 200 um of 20 um TopMetal1, 10 sq; 22 mA, 4.0 mV
rr_tail TAIL TAILM 0.036  $ 20 um of 10 um TopMetal1, 2 sq; 49 mA, 1.8 mV
rr_vbns VBN VBNS 4.4      $ 200 um of 4 um Metal3, 50 sq; the followers' sinks, 0.3 mV
rr_vbnt VBN VBNT 2.2      $ 50 um of 2 um Metal3, 25 sq; QT's base current only
rr_vbp VBP VBPP 6.6       $ 150 um of 2 um Metal3, 75 sq; Q3's base current, 0.2 mV
rg_tail GNDT GND 0.036    $ 20 um of 10 um TopMetal1; 49 mA, 1.8 mV
rg_out GNDO GND 0.072     $ 40 um of 10 um TopMetal1; keep-alive sinks, 2 mA
rg_shift GNDL GND 0.09    $ 100 um of 20 um TopMetal1; 16 mA, 1.4 mV
rg_pre GNDP GND 0.135     $ 150 um of 20 um TopMetal1; 6 mA, 0.8 mV
* The sinks' grounds sit within 1 mV of the ground that sets VBN.
rg_bias GNDB GND 0.135    $ 150 um of 20 um TopMetal1; about 10 mA, 1.4 mV

* WIRE LOADS
* Metal-to-substrate estimates at about 0.1 fF/um for the upper metals, from the
* floorplan distances given beside each net. Every leaf is drawn, so the wiring inside
* a block comes from its extraction, and only the routes between blocks are estimated
* here. The output pads sit on the stage's output plates; their 50 fF is the testbench's.
cw_inp INP GND 8f      $ 60 um from the input pad to the terminations
cw_inn INN GND 8f
cw_pdp PDP GND 3f      $ 25 um, pre-driver collectors to follower bases
cw_pdn PDN GND 3f
cw_swp SWP GND 4f      $ 40 um, followers below the stage to its SW pins
cw_swn SWN GND 4f
cw_tail TAIL GND 4f    $ 20 um of 10 um TopMetal1, the stage's TAIL stub to the mirror below it
cw_vx3 VX3 GND 5f      $ 50 um, hs_bias beside the stage to its bias pins
cw_vx2 VX2 GND 5f
cw_vka VKA GND 5f
cw_vpd VPDR GND 20f    $ 200 um rail to the pre-driver and followers
cw_vbns VBNS GND 15f   $ 200 um on to the pre-driver and followers
cw_vbnt VBNT GND 5f    $ 50 um on from hs_bias to the converter in hs_tail
cw_vterm VTERM GND 8f
cw_vbp VBPP GND 15f     $ 150 um beside the VPD rail, hs_bias to the pre-driver's tail
cw_sw1 SW1 GND 10f     $ 100 um from the setting pads to hs_tail
cw_sw0 SW0 GND 10f

.ends hs_driver
