# Design failures

Each entry is a failure met while designing, with its cause and the fix. The run that showed it is named.

## Switch Vce overshoot at turn-off (hs_outstage)
- Seen: the switching device reached 1.505 V at fast_cold, 4.7 V, in the output stage's block testbench (`benches/blocks/outstage_tt.sp` with the fast_cold models), against 1.19 V static.
- Cause: C22, the lower capacitor of the B2 divider, was sized as if B2 saw only the divider. Q2's Ccb (35 fF for 2 x Nx=10) ties B2 to X2, which moves with 0.6 of the swing, so B2 overshot when the stack turned off and dragged X1 up.
- Fix: C22 = (C21 (1 - k2) + Ccb2 (k3 - k2))/k2, rounded up so that B2 is slightly over-damped (190 fF for k2 = 0.24, now 221 fF for k2 = 0.21). The same run gave 1.43 V.

## Switch on-state Vce below 0.5 V at slow_hot (hs_outstage)
- Seen: 0.26 V least on-state Vce of the switching pair at slow_hot, 4.3 V, in the same testbench with k3 = 0.61 and k2 = 0.28.
- Cause: delta, the Vbe step between a cascode at 37.5 mA and at the 1 mA keep-alive current, is 0.14 V at tt and 0.18 V at slow_hot, not 0.1 V. At 1.9 mA per emitter unit the on device adds high-injection and series drops to the ideal 94 mV, and the cascodes' base currents drop a further 20 to 45 mV across the dividers.
- First fix: k = 1/3 - delta/S and 2/3 - delta/S at slow_hot, so k3 = 0.575 and k2 = 0.24, with the bias strings retuned to the new taps. The whole driver then gave 0.474 V at slow_hot (`eye`), with 0.504, 0.515 and 0.709 V on the switch, the lower and the top cascode.
- Second fix: the top cascode had 0.2 V to spare, so both ratios moved down to k3 = 0.53 and k2 = 0.21, which shifts on-state headroom from the top device to the two below it. The strings' ends stay at Vt + 3 Vbe and Vt + 1.5 Vbe, and only their taps move to (2/3 - k3)/(1 - k3) and (1/3 - k2)/(1 - k2). The `eye` bench then gave 0.513 V at slow_hot and 0.572 V at slow_cold.

## Bandwidth of the output stage at slow_hot
- Seen: 9.07 GHz for the output stage alone at slow_hot, before the pre-driver's poles.
- Cause: the compensated B3 divider (75 fF and 80 fF) adds about 45 fF to each output node.
- First fix: the B3 divider's capacitors were halved in area, which gave 9.6 GHz for the stage alone but left the top cascode short of base charge at turn-on. With the later ratios this put 1.454 V on it at slow_hot and 4.7 V (`eye`), over the 1.45 V design target.
- Second fix: once the pre-driver's zero (below) gave the chain 1.8 GHz of margin, the B3 divider went back to full compensation for k3 = 0.53 (75 fF across R31, 97 fF across R32). `eye` then gave 1.406 V at slow_hot and 4.7 V, and `ac` 9.98 GHz at slow_hot.

## Bandwidth of the whole chain at the slow corners
- Seen: `ac` gave 8.88 GHz at slow_cold and 8.49 GHz at slow_hot against 9 GHz (`signoff sim signoff/hamstack.toml ac`), with 10.1 GHz at tt.
- Cause: the pre-driver and followers sit at 47 GHz at slow_hot, and together with the output node they lose about 1.1 GHz.
- Fix: 0.49 pF across the pre-driver's emitter degeneration. The zero near 16 GHz gives 10.5 GHz at slow_hot and 13.1 GHz at tt with 0.08 to 0.19 dB of peaking. The pre-driver is switched fully at large signal, so the step bench's overshoot did not move (0.33 % at tt). A 0.35 pF capacitor gave only 9.5 GHz at slow_hot.

## Pre-driver short of full switching (hs_predrv)
- Seen: 463 mVpp at the pre-driver output instead of 500 mVpp, with 20 ohm of degeneration per side (`benches/blocks/front_tt.sp`, tt).
- Cause: the pair's own ohmic emitter resistance, 7.1 ohm at Nx=4, adds to the degeneration, so about 0.16 V of the 0.25 V input peak was lost across resistance.
- Fix: 10 ohm per side, which gives 495 mVpp and 99.8 % of the tail on one side.

## Sink currents low (hs_predrv, hs_lvlshift)
- Seen: 5.5 mA instead of 6 mA from the pre-driver's tail source.
- Cause: emitter resistors sized by hand with an assumed Vbe.
- Fix: resistor lengths set from a simulation against the testbench's VBN.

## Tail mirror out of its 2 % window (hs_tail)
- Seen: a plain LV NMOS mirror moved by -4 % to +4.8 % over TAIL = 0.40 to 1.0 V, even at L = 2 um (a plain copy of the `tail_dc` bench at tt).
- Cause: output conductance of a single device at 37.5 mA.
- Fix: a wide-swing cascode mirror. A 200 ohm resistor between ISW and the main gates holds both main devices near 0.27 V Vds, which gives 0.82 % at tt and 0.67 % at slow_cold. An npn mirror was rejected by hand calculation, because its self-heating moves Vbe by tens of mV over the sweep and it saturates near 0.3 V.

## Reference device saturated (hs_bias)
- Seen: Q0, the IREF diode, at about 1.6 V Vce once the beta helper was added.
- Cause: with the helper its collector sits two Vbe above its 0.3 V emitter.
- Fix: 2 kohm in its collector (RC0), which drops 0.4 V.

## Mirror cascode starved at slow_hot (hs_bias)
- Seen: S0 at 0.39 V Vce at ss, 85 C, 4.3 V.
- Cause: its 10 um HV NMOS cascode needed about 1.8 V of Vgs.
- Fix: the cascode widened to 40 um.

## VPD follower near its limit (hs_bias)
- Seen: 1.42 V Vce at ff/bcs, 85 C, 4.7 V with a 30 ohm collector resistor.
- Fix: 33 ohm, which leaves 0.81 V at tt and 4.3 V.

## Vt slope against VCC (hs_bias)
- Seen: Vt rose by 0.25 V per volt of VCC instead of 0.2.
- Fix: the resistor from VCC and the one below the diodes of the VPD reference were retuned (2.31 kohm and 406 ohm).

## TAIL below its floor at the crossings (hs_bias)
- Seen: TAIL fell to 0.403 V at the data crossings at slow_cold (`eye`, `tail_min_v`), against the level plan's 0.43 V. Vt sat at about 0.47 V there.
- Cause: Vt rose with temperature by about +0.3 mV/K, while the crossing dip is deepest in the cold (75 mV against 62 mV at slow_hot). Raising Vt alone by 17 mV took the slow_hot on-state Vce down to 0.508 V.
- Fix: the three diodes of the VPD reference went from Nx=1 to Nx=10, which gives Vt a slope of -0.1 mV/K at tt and -0.4 mV/K at ss. RV and RS were lengthened to put Vt at 0.54 V at 4.3 V and tt, with 0.23 V/V against VCC. The `eye` bench then gave 0.458 V at slow_cold and 0.445 V at slow_hot, with 0.513 V of on-state Vce at slow_hot.

## VBN ringing (hs_bias)
- Seen: VBN rang at about 1.4 GHz with a damping ratio near 0.08 after a 30 uA load step (a plain copy of the `bias_step` bench at tt).
- Cause: the beta-helper loop around Q0 had no dominant pole, because the IREF node carried only parasitic capacitance.
- Fix: 0.2 pF from IREF to GND, which leaves one overshoot of about 0.1 mV. A 0.9 pF capacitor was overdamped and settled in 3.2 ns.

## VX3 drift over temperature (hs_bias)
- Seen: VX3 was 30 mV low at -20 C and 34 mV high at 85 C (tt), and 45 mV high at ss and 85 C.
- Cause: the divider load pulls the tap about 0.1 V low, so the three diodes had to run at 0.37 mA per unit to hold the level, far denser than the keep-alive current whose Vbe they stand for.
- Fix: two diodes of Nx=10 and a Vbe multiplier of ratio 1.32 in place of the third. The ratio sets the temperature slope, which brought the error within 2 mV at tt.

## VX2 sensitive to beta at ss (hs_bias)
- Seen: VX2 17 to 46 mV high at ss/wcs, most at 85 C and 4.7 V.
- Cause: about 2.6 mA through the VX2 multiplier, whose base current through a 6.5 kohm upper resistor moved the multiplied Vbe by tens of mV with beta.
- Fix: the multiplier's divider runs at 0.62 mA (853 ohm and 1250 ohm). The error is now 2 to 13 mV at ss.

## VPD follower over 1.45 V at fast_hot (hs_bias)
- Seen: with the fast and hot corner added, `signoff sim signoff/hamstack.toml eye --corner fast_hot --at vdd=4.7 --samples 0` gave vce_peak_v = 1.4984 V on QF0 (QF1 and QF2 in parallel, nodes nFC and VPD), static, against the plan's 1.45 V. No earlier corner was both fast and hot, so the stress row had not seen it (review finding R3-1).
- Cause: VPD follows the Vbe of the diodes that set it, so at ff and 4.7 V it falls from 2.48 V at -20 C to 2.33 V at 85 C (operating points of the whole driver). The 33 ohm collector resistor RFC drops only 0.87 V at 29 mA with bcs rppd, and the follower took the rest of the supply.
- Fix: RFC lengthened to 38 ohm (5.578 um at 40 um wide). The same command then gave 1.3721 V on QF0, and the eye deck at all five corners at 4.7 V now peaks at 1.4059 V (slow_hot, the top cascode). At slow_cold and 4.3 V the follower keeps 0.62 V (`eye --corner slow_cold --samples 0`, nFC less VPD over the run). In operating points of the whole driver VPD moved by under 4 mV at every corner, and a resistor 1.34 times longer still would move it by only 7 mV at slow_cold.

## Resistors missing from the layout's netlist (hs_outstage layout)
- Seen: `signoff run signoff/hs_outstage.toml --only drc,lvs,pex` failed LVS with no rppd in the layout ("the resistor ... has no EXTBlock (111/0), so it is no device"), although EXTBlock had been added over the resistors in the top cell.
- Cause: Magic writes rppd without EXTBlock, and a resistor read back from the GDS is recognised only with EXTBlock in its own cell. Magic also draws the body on PolyRes alone, so EXTBlock sized from GatPoly covered only the heads.
- Fix: `layout/extblock.py` adds EXTBlock 0.18 um around heads and body inside each resistor's cell. The same run then passed DRC and LVS.

## Output capacitance of the first drawn stage (hs_outstage layout)
- Seen: 50.7 fF of extracted wiring on OUTP, 18.7 fF of it to X2 (`signoff extract signoff/hs_outstage.toml hs_outstage`).
- Cause: the collector pickups ran on Metal2 and Metal3 0.25 um from the Q3 emitter strip and the X2 plate, the output plate was on Metal5 with via stacks at every collector and load head, and the MIM bottom plates of C31 and C21 were on OUT.
- Fix: the pickups rise 0.98 um above the emitter strip, the output plate moved to Metal3, and the divider capacitors were turned over so that their bottom plates sit on B3 and B2. The same extraction gave 31.2 fF, and 30.3 fF with the final 11.5 um load segments.

## Output loads redrawn for 49 mA held (hs_outstage layout)
- Seen: with the loads widened to four 13.9 um segments a side for 49 mA held, `signoff sim signoff/hamstack.toml ac --corner slow_hot -j 2 --samples 0` gave 8.884 GHz against 9.214 GHz before. The Metal3 output plate, stretched over the wider loads, would have carried 12.3 mA held sideways against its 6 mA.
- Cause: the contacts bind (164 a side at 0.3 mA), so the loads need 55.6 um of width. Their body capacitance in the rppd model is 9.0 fF more on each output, and the extracted heads and plate add 2.7 fF. The loads then overhang the collectors by 14 um, and the outer segment's current must cross the plate to the outer device.
- Fix: Metal2 under the plate and Metal4 over the outer device's edge hold the side currents at 89 % of their rating at most. The Metal2 stops 0.25 um short of the heads, because a Metal2 plate joined to the heads would bypass each head's Via2 row, and an open head would no longer break LVS. Lowering the load row onto the guard ring's pSD, moving the divider's via stack over the plate and pulling the plate back from the centre line gave back only 0.011 GHz net (8.895 GHz), so C1 in the pre-driver went from 18 to 19 um square (0.49 to 0.54 pF), which gave 9.228 GHz. The step bench's overshoot and ringing stayed at 0.33 % and 0.25 % at slow_cold.
- After: the zero does not act on large signals, because the pre-driver switches fully. The transistor eye at tt fell from 3.321 to 3.305 V and the step's 20 to 80 % edges slowed by 0.7 to 0.9 ps at slow_cold and fast_cold.

## TAIL below its floor with bcs passives (hs_bias)
- Seen: `signoff sim crossings/crossings.toml eye --corner slow_bcs_hot_4v3 --samples 0` gave tail_min_v = 0.419 V (ss, wcs HBT, bcs passives, 85 C, 4.3 V) against the level plan's 0.43 V. At 4.7 V the same corner put 1.461 V on the VPD follower QF0, over the plan's 1.45 V.
- Cause: about 0.57 V of VPD is the IREF share of the reference chain (0.8 mA) in RV, an absolute rppd value. In operating points of the whole driver at zero input (both switches at half the tail, as at a crossing), bcs passives took 58 mV off VPD against slow_hot. The pre-driver and follower drops below VPD are also set by fixed currents in rppd and gave 37 mV of it back, so TAIL fell by 21 mV, to 0.414 V. The lower VPD also left more of the supply across QF0.
- We kept the IREF share and raised Vt at every corner instead. A trial with an ideal copy of a diode's Vbe over an rppd in place of the IREF share made the term a resistor ratio. It left the pre-driver's 37 mV acting the other way and gave Vt the diode's temperature slope, so TAIL at zero input fell to 0.355 V at slow_hot. A larger VCC share would steepen Vt's slope against VCC, for which the bias strings are tapped.
- Fix: RV lengthened from 11.0 to 11.8 um and RS from 21.0 to 22.53 um, which keeps their ratio and the slope of 0.24 V/V. Vt rose by 21 to 32 mV over the corners. VTREP rose by only 15 mV at slow_hot, because a higher VTREP pushes more current through RK into QR2, which runs at the pair's density. The switching pair then lost three times as much off-state Vce as each cascode, and the spread at slow_hot grew from 0.093 to 0.104 V. RK lengthened from 3.252 to 3.45 um keeps QR2 at its current, and VTREP follows Vt within 3 mV at every locked corner.
- After: one `signoff run crossings/crossings.toml --only spec` met every row that it measures at the locked corners and the crossings. The model's rows are not built yet. The least TAIL was 0.440 V (slow_bcs_hot_4v3), the least on-state Vce 0.517 V (slow_hot, from 0.525 V), the worst peak at 4.7 V 1.439 V on QF0 (slow_bcs_hot_4v3), and the worst spread 0.108 V (fast_wcs_hot_4v7, 0.106 V before the change). The eye at slow_bcs_hot_4v3 stayed at 2.889 V. The least Vce of QF0 is now 0.486 V, at fast_wcs_cold_4v3.

## Top cascode below 0.5 V at the fast, wcs-passive crossings (hs_outstage, closed)
- Seen: at ff transistors with wcs passives and 4.3 V, the top cascode's least on-state Vce over the settled patterns was 0.42 V at -20 C and 0.45 V at 85 C. The figures were read from the `eye` runs of `make crossings`, and then recorded as the row `stack_on_state`. At the locked corners the top cascode is lowest at slow_cold, 0.503 V, and the switching pair at slow_hot, 0.520 V.
- Cause: wcs loads give the largest swing, and at 4.3 V that leaves about 1.5 V of on-state headroom for the three devices. The ratios k3 = 0.53 and k2 = 0.21 were trimmed to favour the switching pair at slow_hot, so the top cascode takes the shortfall.
- Cause, found later: at ff the chain below VPD loses more than the bias string gives back. In operating points of the whole driver at zero input, the string's Nx=10 diodes, at about 0.12 mA a unit, lost 13 mV each from slow_hot to fast_hot, while QF0, the level shifter's followers and the switching pair, at about 1 mA a unit, lost 31 to 34 mV each. TAIL therefore sits 75 to 94 mV higher at the ff crossings than at the ss ones (0.562 V at fast_wcs_cold_4v3 against 0.487 V at slow_cold), and the top cascode takes 0.47 of that through its divider.
- Four mends were tried on a scratch copy of hs_bias, each checked with `signoff sim crossings/crossings.toml eye --corner fast_wcs_hot_4v3,fast_wcs_cold_4v3,slow_bcs_hot_4v3,slow_hot,slow_cold --samples 0` (figures for the top cascode at fast_wcs_cold_4v3 and fast_wcs_hot_4v3):
  - The string diodes D1 to D3 at Nx=1, so they run at the devices' density, with RV shortened to 7.74 um to bring Vt back. The ss to ff shift of TAIL fell from 60 to 45 mV at 85 C. Top cascode 0.435 and 0.458 V.
  - As above with RV at 7.2 um, which spends the TAIL margin that the first change freed (tail_headroom 0.431 V at slow_cold). Top cascode 0.442 and 0.464 V.
  - As above with VX3 lowered (RXT from 4.685 to 2.33 um) and VX2 lowered (RMT from 6.312 to 5.96 um), which moves on-state headroom from the two lower levels to the top. Top cascode 0.478 and 0.497 V, with the pair at 0.513 V at slow_hot and every other row met at those five corners. This is the best figure.
  - As above, further (RXT 1.5 um, RMT 5.6 um). Top cascode 0.490 and 0.509 V, but the pair fell to 0.497 V at slow_hot and the peak at 4.7 V rose to 1.455 V.
- Result: at 4.3 V with wcs loads the on-state Vce of the three levels sum to 1.50 to 1.55 V, so 0.5 V on each leaves nothing for the spread of the ratios over process. None of the mends was kept, because each narrows the locked corners' margins without closing the crossing. The case needs a swing that follows the load resistance, which a fixed reference current at ISW cannot give. It stood in `signoff/pending` as out of reach after these attempts, with the product's figure (0.42 V) and the best attempt's (0.478 V).
- Closed: with the swing set by a resistor ratio and the VX3 string change below, `make crossings` (commit c518f60) gave 0.544 V at fast_wcs_cold_4v3 at the default setting and 0.536 V at the largest.

## Model's eye below 2.8 V at the slow, bcs-passive hot crossings (closed)
- Seen: `make crossings` (commit 1b58e14) gave the model's budgeted PRBS15 eye as 2.751 V at slow_bcs_hot_4v3 and 2.752 V at slow_bcs_hot_4v7 against 2.8 V. The transistor PRBS7 eye there is 2.859 and 2.864 V, and the model's own PRBS7 eye agrees within 0.8 %. Every locked corner holds at 3.011 V or more.
- Cause: bcs loads give the least swing (ideal swing 3.21 V at slow_bcs_hot_4v3), ss transistors at 85 C the slowest edges (0.26 V of bandwidth loss and 0.11 V of ISI), and the mismatch term, three sigma of the swing over eight seeds, is 0.088 V there against 0.045 to 0.057 V at the locked corners.
- Three mends were tried on a scratch copy, each checked with `signoff sim crossings/crossings.toml model eye` (and `ac step` for the first) at the crossing and the corners that bound it:
  - The pre-driver's degeneration capacitor C1 from 18 to 21 um square (0.49 to 0.66 pF). The model's eye rose to 2.807 V, but the transistor eye moved by 3 mV only (2.862 V), so the gain was in the model's small-signal bandwidth and ISI terms and not in the driver. Not kept, because it would meet the row without a better driver.
  - The tail current 2 % higher (MR at 78.4 um). The model's eye reached 2.8005 V and the transistor eye 2.912 V, but the top cascode fell to 0.488 V at slow_cold, a locked corner, and the pair to 0.505 V at slow_hot.
  - The tail 3 % higher together with the third bias mend of the top-cascode case above (headroom moved to the top cascode). The model's eye was 2.825 V, but the pair fell to 0.492 V at slow_hot and TAIL to 0.4286 V at slow_cold.
- Result: the swing that the bcs crossings need is the swing that the wcs corners cannot hold, the same trade as the top cascode's case. It stood in `signoff/pending` as out of reach, with its figure.
- Closed: with the swing set by a resistor ratio the bcs loads no longer cut the swing, and `make crossings` (commit c518f60) gave the model's budgeted eye as 2.836 V at slow_bcs_hot_4v7, the least of the fifteen corners.

## Eye model above the ideal swing (model)
- Seen: the first cut of the model gave a PRBS7 eye of 4.00 V at tt, above the ideal swing of 3.55 V, so the agreement with the transistors was 20.6 % and the bandwidth loss came out negative.
- Cause: the driver's small-signal response rises by 1.5 dB from 10 MHz to 400 MHz. The model's rational fit caught it as a zero at 27 MHz and a pole at 33 MHz, and normalising the fit at DC put that rise into every bit. The rise is the transistors' self-heating. A copy of the ac deck with self-heating turned off on every npn13G2 gave a flat response down to 10 MHz. A switched pair at 14 Gb/s does not follow it.
- Fix: pole and zero pairs below 100 MHz are fitted and then dropped from the shaping filter, and the small-signal gain is read at 100 MHz, above them. The fit fails if a pole or zero below 100 MHz has no partner. The agreement at tt became 0.44 %.

## Model's thermal jitter of the wrong sign (model)
- Seen: the first cut of the model's crossing path fed its slow pairs back with their small-signal sign, as a loop that lowers the gain below 30 MHz. On the PRBS15 window of the model bench at tt (`signoff sim signoff/hamstack.toml model --corner tt`) its crossings moved against the transistors' at nearly every edge. The falling edge after the 15 ones came 2.2 mUI early in the model and 6.2 mUI late in the transistors, both against their own mean phase, and the spreads were 0.0105 UI against 0.0134 UI. The spreads alone would have met the row (0.87 against 1), so the edges were compared one by one.
- Cause: at the balanced point self-heating lowers the gain, but a switched device dissipates only while it is on, so the device that held a run is the hot one and its lower Vbe holds the state. Scratch `.ac` runs with `selft=0` on the switching pair alone cut the 1.52 dB rise from 10 MHz to 400 MHz to 0.58 dB, and on the pre-driver alone to 0.84 dB. Scratch window runs with `selft=0` on the same devices cut the transistors' spread to 0.0090 and 0.0064 UI, and every edge after a run still came late.
- Fix: the offset keeps the pairs' size and time constant and takes the switched sign. The same model bench then gave 0.0115 UI against 0.0134 UI, with every edge within 2.1 mUI of the transistors' and a correlation of 0.98 between the two sets of phases. Filtering the EMF or the limiter output by the pairs themselves, the other readings tried, gave 0.025 and 0.021 UI with the wrong sign too.

## Converter tail short of headroom (hs_tail)
- Seen: with VSET at 2.0 V across ten load segments, a hand estimate put QT, the npn tail of the converter's HV NMOS pair, at 0.17 V Vce at the smallest setting, slow_cold and 4.3 V. The pair's Vgs was 1.10 to 1.24 V at 50 uA with its source near 1 V, from a scratch deck of the device at the five corners.
- Cause: QT's collector sits one Vgs below VSET, and VSET falls to 0.81 of its 4.5 V level at 4.3 V with SW1 tied, while QT's emitter stays at 0.3 V.
- Fix: VSET at 8/15 of VCC (2.4 V) across twelve segments. QT then sits at 0.40 to 1.03 V over the corners, the settings and 4.3 to 4.7 V (scratch deck of hs_tail and hs_bias with TAIL held).
- Later: with the settings spread over 3.0 to 3.6 V the smallest setting takes VSET to 0.82 of its level, and the `swing` bench's operating points (a scratch copy that also wrote QT's emitter) put QT at 0.35 to 1.03 V over the five corners and two crossings at 4.3 and 4.7 V, the least at the smallest setting at slow_cold and slow_hot and 4.3 V, with the reference in regulation.

## Setting ratios off their resistor ratios (hs_tail)
- Seen: the smallest setting gave 0.849 of the default tail current and both pins tied 0.896, against 0.845 and 0.893 from the resistors (scratch deck of hs_tail and hs_bias, TAIL held at 0.6 V, tt, 4.5 V).
- Cause: RD's drop scales with the current, so MP2's Vsd grows at the smaller settings while MP1 stays at its Vsg, and the 1:1 HV PMOS mirror gains. The converter's offset also moves with VSET (-3.4 mV at 2.40 V, -0.7 mV at 2.03 V).
- Fix: MP1 and MP2 at L = 2 um, and RL and RP trimmed against tt (154.2 and 162.77 um). The ratios are now within 0.07 % of their design values at all five corners.

## Tail compliance at the largest setting, hot at 4.7 V (hs_tail)
- Seen: 2.07 % at ff with bcs passives, 85 C and 4.7 V with the first cut's 3.75 V largest setting (45.6 mA), in a scratch copy of `tail_dc`, against 2 %. With the largest setting at 3.60 V, `make crossings` still gave 2.019 % at slow_bcs_hot_4v7 (43.5 mA), with 1.87 % at fast_hot_4v7 (`signoff sim crossings/crossings.toml tail_dc`).
- Cause: the current falls as TAIL approaches 0.40 V, and the fall grows with the current and the temperature, because the output cascodes' Vdsat grows with both.
- Tried first: R1 from 2.81 to 2.2 um. The fall at 0.40 V moved only from 2.07 to 1.97 % and the rise towards 1.0 V grew, so R1 was kept.
- Fix: the output cascodes MC1 to MC10 from 450 to 600 um (40 fingers of 15 um) and the reference cascode MRC from 120 to 160 um, so their Vgs still match. The same bench then gave 1.71 % at slow_bcs_hot_4v7, 1.61 % at fast_hot_4v7 and 0.94 to 1.28 % at the slow_hot and fast_hot locked corners.

## Swing accuracy at the slow, bcs-passive hot crossings (hs_predrv, hs_outstage, closed)
- Seen: `signoff sim crossings/crossings.toml swing` gave a worst static swing 6.13 % and 6.16 % below its nominal at slow_bcs_hot_4v3 and slow_bcs_hot_4v7 against 5 %. Every other corner and crossing lies within 3.1 %.
- Cause: the static swing there is 4.7 % below the ideal swing of the same tail current and R' (3.194 V against 3.351 V at slow_bcs_hot_4v3, from the model bench's static decks), against 2.2 % at slow_hot. The pre-driver's loads are rppd and its tail is a ratio of rppd, so with bcs passives its swing falls by about 10 %, and the ss pair at 85 C and 39 mA leaves a share of the tail on the off side.
- Three attempts, each checked with the same command at the two crossings and slow_hot:
  - The pre-driver's tail 10 % larger (R7 from 0.921 to 0.829 um): 5.30 and 5.20 %, with slow_hot at 2.88 %.
  - The pre-driver's loads 10 % larger (R5 and R6 from 1.335 to 1.47 um, 275 mV at 6 mA): 4.97 and 4.83 %, with `ac` at slow_hot at 9.355 GHz. Not kept, because the pre-driver would then give 550 mVpp where the specification gives it 500 mVpp.
  - The tail cascodes widened (the compliance fix above), which lifts the tail at low TAIL: 6.13 and 6.16 %, kept for the compliance row.
- Result: the row stood in `signoff/pending` for these two crossings, with the product's figure and the best attempt's.
- Budget at slow_bcs_hot_4v3, taken after the pre-driver's tail followed 1/R of its loads and before the settings were centred (a scratch copy of the `swing` bench that printed the stack's, the pair's and the pre-driver's device currents). The static swing at the default lay 4.08 % below its nominal (3.254 V against 3.392 V):
  - the tail current, 38.98 mA against the 39.84 mA that the nominal needs with R' at bcs and 85 C: -2.2 %;
  - the pair's off side, 0.19 mA in the off device: -1.0 %;
  - the pair's base current: -0.5 %; the two cascodes' base currents: -1.1 %;
  - R' and the dividers' own currents, by hand: +0.6 %.
  The pre-driver there gave 488.7 mV against its 500 mV nominal at 4.3 V, its own off side at 85 C being its largest loss (2.1 % of its tail), so its drive was 2.3 % short. At tt the same terms took 1.3 % from every setting.
- Closed: each setting was centred on its nominal at tt (VSET at 0.5505 of VCC and the injection resistors trimmed, so the ideal swing at tt sits 1.5 % above the nominal and the static swing on it), and the pre-driver's 500 mVpp now holds over the passives. `make crossings` (commit 922b927) gave 2.40 % at slow_bcs_hot_4v3 and 1.68 % at slow_bcs_hot_4v7.

## Largest setting short of on-state headroom at the fast, wcs-passive crossings (hs_tail, hs_bias)
- Seen: with the swing set by a resistor ratio, the top cascode's least on-state Vce at fast_wcs_cold_4v3 was 0.508 V at the default setting and 0.469 V at 3.6 V with its swing 5 % high, against 0.5 V. At fast_wcs_cold_4v3 and 4.7 V it was 0.498 V, and `signoff sim crossings/crossings.toml eye eye_max --corner fast_wcs_cold_4v3` on the first cut of hs_tail gave 0.472 V at its 3.75 V largest setting. The first figures come from a scratch copy of the fixture in which an ideal converter forced a share of VCC across twelve 200 ohm load segments in place of ISW, so that the bias could be worked on while hs_tail was built (`signoff sim crossings/crossings.toml eye --at kset=...`).
- Cause: the switching pair and the middle cascode kept 0.59 to 0.62 V there, while the top took the shortfall. In the cold VX3 rose with its string's 3.3 Vbe, which takes on-state headroom from the top cascode through (1 - k3) = 0.47 of each volt.
- Fix: QX3 became a plain diode (RXT removed, so the string holds three Vbe) and R3B went from 6.9 to 20 um, a larger share of the string. VX3 then follows VCC by 0.48 V/V and temperature less: 85 mV lower at fast_wcs_cold_4v3 and 4.3 V, 25 mV lower at fast_wcs_hot_4v3, and within 8 mV of its old level hot at 4.7 V. With the same scratch converter at 3.6 V and 5 % high, the top cascode kept 0.508 V at fast_wcs_cold_4v3 and 0.522 V at fast_wcs_hot_4v3, the middle cascode 0.545 and 0.570 V, and slow_cold 0.565 V on its middle cascode. The top cascode's off-state peak at 4.7 V rose to 1.408 V at slow_cold.
- The largest setting is therefore 3.60 V, the least that the plan allows, and the on-state headroom allows no more with the swing 5 % high. RX (55 kohm between the pins) was added so that the four settings still spread over 3.0 to 3.6 V: without it the setting with both pins tied would have sat 1.4 % above the smallest.

## Eye post refused the new tail (benches)
- Seen: the first `eye` run with the new hs_tail stopped in the post with "no column 'xdut.xtail.nat'".
- Cause: the stress code reads every npn13G2 of the netlist, and the decks did not save QT, the converter's tail.
- Fix: `eye`, `eye_min` and `eye_max` save QT's collector and emitter, so the peak Vce covers it.

## Pre-driver reference's amplifier carried the tail's base current (hs_bias)
- Seen: the first cut of the VBP loop drove VBP from the HV PMOS pair's output directly. In an operating point of hs_bias with a copy of the pre-driver's tail as its load (ss, bcs passives, 85 C, 4.7 V, a scratch deck), QB's collector sat 118 mV off the VCC/3 tap, 3.8 % of the pre-driver's current, and QB rose to 1.44 V Vce.
- Cause: the amplifier had to supply the base currents of Q3 and QB, about 50 uA, from a pair with little gm.
- Fix: an npn follower QBF, its collector on VPD through 1.1 kohm, drives VBP, so the pair sees only QBF's base current. The offset fell to 6 mV.

## Level shifter's sinks at 1.45 V after Vt was raised (hs_lvlshift)
- Seen: Vt was raised by about 25 mV (RV from 11.8 to 12.36 um) so that TAIL keeps its floor once the pre-driver's tail follows 1/R. The followers' emitters rose with it, and the sink Q3 of hs_lvlshift peaked at 1.4513 V at ff, wcs passives, -20 C and 4.7 V (`signoff sim crossings/crossings.toml eye --corner fast_wcs_cold_4v7 --samples 0`), against the level plan's 1.45 V.
- Fix: 14.5 ohm of rppd between each follower's emitter and its sink's collector, 0.12 V at 8 mA. The same run then peaked at 1.3948 V, on the Vt replica's sink in hs_bias.

## Bandwidth at slow_hot before the drawing (hs_predrv)
- Seen: 9.35 GHz at slow_hot with only the stage extracted, against the 10 GHz that leaves the four leaves' wiring about 0.5 GHz.
- Sensitivity: `signoff sim signoff/hamstack.toml ac --corner slow_hot` on scratch copies, one change at a time from 9.28 GHz (the VBP reference in, C1 at 0.54 pF): the pre-driver's tail 1.5 times with its loads scaled to keep the swing +0.30 GHz, and with the pair at Nx=6 as well +0.57 GHz; the followers at 12 mA and Nx=12 +0.35 GHz; the PDP, PDN, SWP and SWN wire estimates 0.02 GHz or less; C1 0.65, 0.70, 0.75 and 0.80 pF +0.70, +1.00, +1.32 and +1.58 GHz; R3 and R4 halved -1.45 GHz.
- Cause: the dominant pole is the output node (the modulator's 100 fF and 50 ohm with the pad), which nothing upstream moves. The pre-driver's emitter zero (R3 and R4 with C1) is what compensates it, and current in the pre-driver or the followers buys 0.15 to 0.3 GHz for each half again (7 to 36 mW).
- First fix: C1 from 0.54 to 0.8 pF (23.1 um square), no current spent. `ac` at slow_hot gave 10.85 GHz, with peaking under 0.21 dB at every corner, and the step's overshoot and ringing stayed at 0.39 % and 0.27 % at fast_cold, because the pre-driver limits on the 500 mVpp input and C1 acts on small signals. But the model bench at tt then missed the row `model_jitter` (1.124 against 1): the model's crossings come from the small-signal fit, whose larger zero equalised them (0.0086 UI against the transistors' 0.0120 UI), while the switching pre-driver gains little from C1.
- Fix: C1 at 0.7 pF (21.6 um square). On scratch copies, `signoff sim signoff/hamstack.toml model --corner tt` gave a ratio of 0.683 (0.646 at 0.65 pF), and `ac --corner slow_hot` 10.24 GHz (9.94 GHz at 0.65 pF).

## Reference amplifier's mirror load short of saturation at slow_hot (hs_tail)
- Seen: with the settings set by current into VREF and VSET raised to 0.5505 of VCC, `signoff sim signoff/hamstack.toml swing --corner slow_hot` gave ref_mos_margin_min_v = 0.098 V at 4.3 V on ML2 (Vsd 0.72 V, Vdsat 0.62 V from PSP's vdss), against 0.1 V.
- Cause: ML2's Vsd is VCC - VREF - Vgs(MF). VREF had risen by about 50 mV with the centring trim, MF's Vgs is largest slow and hot, and the 10u/2u load ran at a large overdrive at 25 uA.
- Fix: ML1 and ML2 from 10u/2u to 20u/1u. The same bench then gave 0.386 V, and the reference's offset fell from 0.32 % to 0.12 % there.

## Reference device and Vt replica over their Vce limit at power-up (hs_bias)
- Seen: the new `ramp` bench (VCC and IREF from 0 V to 4.7 V in 100 ns) put Q0 at 1.73 V and QR2 at 1.71 V Vce at slow_cold while VCC passed 1.8 V and 3.1 V, and over 1.5 V at every locked corner (`signoff sim signoff/hamstack.toml ramp --corner slow_cold`). A 1 us ramp at slow_cold gave the same peaks (1.730 V at VCC = 1.68 V and 1.708 V at 3.0 V), so they are states of the supply on its way up, not of the ramp's speed.
- Cause: each device sat under a collector resistor (RC0, RR2C) that set its Vce only at its working current. While VCC comes up, VBN sags under the saturated beta helper and Q0 carries almost nothing, and the bias strings hold VTREP up while VPD is low, so QR2 carries almost nothing. Neither resistor then drops anything, and each device sees two Vbe.
- Fix: a diode-connected npn13G2 of the same size in series with each collector (D0 above Q0, DR2 in place of RR2C above QR2). At equal current their Vbe cancel, so Q0 keeps QH's Vbe less RC0's 0.1 V and QR2 keeps QR1's Vbe whether or not they conduct. RC0 went from 15.161 to 3.8 um. Q0 then peaked at 0.99 V and QR2 stayed at its static 0.93 V at slow_cold.
- Tried: DR2 at Nx=4, to keep QR2's static Vce near its old 1.0 V, let QR2 reach 1.30 V in the slow_cold ramp, because a nearly idle collector is set by leakage and charging currents, so DR2 stays Nx=1.
- Tried: both diodes bare, with RC0 removed too. The eye bench at fast_hot then found no operating point, while either diode alone, or a resistor of 13 to 500 ohm beside either one, converged. We found no circuit cause, so RC0 stays at 0.1 V. An `op` of the eye deck then converged at all 81 combinations of MOS corner, passives, temperature and supply, and at ten mismatch seeds (a scratch sweep, not committed).

## Pre-driver reference starts after the supply ramp (hs_bias, open)
- Seen: the `ramp` bench gives 4.70 V on QB, the VBP loop's replica, at the ramp's end at every locked corner (`signoff sim signoff/hamstack.toml ramp --corner tt`), and 116 to 119 % of its rating on MA1's Vgd, the loop amplifier's input. VBP stays near 0 V until about 90 ns, reaches its level only about 50 ns after the ramp, and the pre-driver has no tail until then. In the same runs the loop's follower QBF reaches 2.17 to 2.62 V and the pre-driver's tail Q3 1.71 to 1.82 V, and the VPD follower QF0, lightly loaded while the pre-driver is off, 1.484 V at fast_hot. The block bench `make block BENCH=benches/blocks/vbp_ramp.sp CORNER=tt` shows the same on hs_bias alone: QB 4.70 V at 99.9 ns, VBP 0.07 V at 100 ns and within 1 % at 151 ns.
- Cause: the PMOS pair steers its tail into the amplifier's output only once VCC passes about 2.3 V, and then its 0.2 mA slews the 9 pF of the dominant pole at 22 mV/ns, while the output must reach about 1.9 V. QB carries nothing until then, so its collector follows VCC. The input range is not the fault: with QB's collector at VCC, MA1 is off and the whole tail already goes the right way. Any start-up must act below 2.3 V, where the amplifier cannot.
- Attempts, each in the block bench at tt, slow_cold and fast_hot, and the last three in the driver's benches:
  - a diode-connected HV PMOS from QB's collector to VBP: QB 1.93 V at tt, its |Vtp| of about 1 V on top of QB's Vbe;
  - a diode-connected PMOS from QB's collector into the amplifier's output: QB 2.83 V, since the output stays a threshold below the collector;
  - half of the 9 pF tied to VCC: QB 1.84 V, and VCC then reaches VBP;
  - a PMOS clamp from QB's collector into VBP, its gate on a tap of VCC: at VCC/5 1.47 V at slow_cold with 75 mV of offset on QB's collector from leakage at fast_hot, at VCC/6 1.44 V with 50 mV;
  - the clamp with its gate on 0.36 of VCC less two Vbe, and a twin whose current a mirror of gain 32 feeds into the amplifier's output, so that the 9 pF follow the ramp: QB 1.35 to 1.40 V at the five corners, but the `swing` bench then found no operating point at its first sweep point, with gains of 4 to 32 and with node sets;
  - the clamp alone, its gate on 0.25 or 0.30 of VCC less two Vbe: `ramp` gave 1.483 and 1.644 V at slow_cold, but at 0.25 the clamp's leakage took the pre-driver's swing 8.9 % from its nominal at fast_hot and 4.7 V, and with either the `swing` bench found no operating point at fast_hot and 4.3 V.
- A 1 us ramp at slow_cold, the worst corner of the 100 ns one (the `ramp` deck with `tramp` at 1 us in a scratch copy, `signoff sim signoff/hamstack.toml ramp --corner slow_cold`): QB peaked at 2.75 V at 586 ns, with VCC at 2.76 V, and the loop then ran before the ramp's end. The tail was within 1 % at the ramp's end, and the worst MOS device stayed at 71.8 % of its rating.
- Result: open. The rows `ramp_vce_peak` and `ramp_mos_stress` stand in `signoff/pending` with these figures. A start-up for this loop needs an amplifier that acts from about 1.5 V, or a clamp that is off by construction once the loop runs, and each must keep the driver's operating points convergent.

## Resistors that the kit cannot draw within their ratings (hs_lvlshift, hs_predrv)
- Seen: drawing the pre-driver and the level shifter found three resistors that the schematics had sized by value alone. RCP and RCN (12 um by 0.4 um) are under the kit's least rppd length of 0.5 um (Rppd.e), which the KLayout deck flags and Magic's PCell clamps, so LVS would refuse them. The level shifter's sink resistors R1 and R2 (8 um by 0.642 um, 8.3 mA) put their heads' 23 contacts at up to 120 % of the SG13G2 Process Specification's rating, and the pre-driver's R7 (8 um by 0.921 um) 106 % at fast_cold and 4.7 V, where its tail is 7.3 mA.
- Cause: the head of an rppd carries one row of contacts across its width, so its current rating is set by the width, not the value.
- Fix: RCP and RCN 13.79 um by 0.5 um, R1 and R2 12 um by 1.097 um (79 % of the contacts' rating), R7 10 um by 1.218 um, each the same value at tt. QB's six emitter units in hs_bias copy R7, so they took the same geometry. `ac` and `swing` at slow_hot on the schematics gave 10.23 GHz and 1.35 % (`signoff sim`, as before the change 10.24 GHz and 1.35 %).

## N+ Activ over 20 um from a substrate tie (hs_tail layout)
- Seen: `layout/latchup.py` on hs_tail's GDS of commit a1539ea found twelve areas of N+ Activ farther than 20 um from a substrate tie (LU.b): the upper 7.8 um of every cascode-row part and dummy, the upper 12.8 um of each MRC, and the lower 4.7 um of MF. signoff's drc check passed the same GDS.
- Cause: the only ties were the GND strip under the output row, which reaches up to y = 14.3 um, and the kit's DRC deck marks an N+ shape only when no part of it lies within 20 um of a tie, so every one of these shapes passed it.
- Fix: a tie along the top of the cascode row, above MRC, taken to GND through the end dummies' Metal5, and a tie under MF and up its side into the Metal5 that grounds CC's bottom plate. Every point of the block's N+ then lies within 16.71 um of a tie, and `make layout` runs `layout/latchup.py` on every leaf.

## Eye runs five to twenty times as long from the extractions (all leaves)
- Seen: with hs_predrv and hs_bias extracted, one eye run at slow_hot took 150 s against 54 s on the schematics, with the same 15,057 time points (the deck run by hand on one thread). With hs_tail extracted too it took over 15 minutes under the load of the other runs, and a 3 ns slice of it 36 s.
- Cause: Magic gives every gate of a multi-finger transistor as a device of its own, so hs_tail's twenty mirror devices became 792 PSP instances and hs_bias's ten MOS 79. Each block's extraction also holds floating nets (96 in all, about 10 to 30 % of its capacitance) that reach the circuit only through small capacitors and a 1e15 ohm tie, and in the 3 ns slice they alone cost three quarters of the time (36 s with them, 9 s without).
- Fix: `layout/reduce.py` merges the fingers of each transistor (same model, nets and length) back into one device with ng fingers, as the schematic has it, and folds each floating net's capacitors into the capacitance between its neighbours (Ca Cb over the sum of its star), which is exact for a net that holds no charge. signoff's pex check reads the result through `extracted`, matches it to the schematic and compares its capacitance with Magic's. The 3 ns slice then took 12 s. `ac` at slow_hot gave 10.21 GHz with all five leaves reduced, against 10.22 GHz with hs_tail a schematic and the other extractions unreduced.

## Testbench failures
- With the setting pins tied to VCC, the `swing` bench stopped with "Transient op failed, timestep too small" on the sweep's first point at fast_wcs_hot_4v3 (4.3 V) and slow_bcs_hot_4v7 (4.7 V). Its balancing operating point sat at the default setting and the sweep's first point at both pins tied, the largest jump of the reference current, taken together with closing the hold resistors. The balancing point now sits at the sweep's first setting, and 1 Tohm node shunts (`rshunt`, at most 5 pA a node) let every later jump find its point.
- Once hs_tail was extracted, the `swing` bench printed no reference margin: it read vds and vdss of MI1, MI2, ML1, ML2, MF, MP1 and MP2 by their instance names, and an extraction numbers its devices. The deck now writes ngspice's `show` table of every MOS device at each of its eight points, and the post finds the reference's devices by their gate and channel nets. On the schematics it gave the same 0.386 V at slow_hot as the named probes had.
- In hs_tail's cascode row the end dummies first abutted the row with their nets on CASC, and LVS did not drop them as shorted dummies. They now stand 1 um off the row with every terminal on GND.
- Two `make all` runs at once in two work trees of one machine can stop in `layout/npn13g2.py` with FileNotFoundError: the kit's PCell library writes and removes a fixed file in /tmp when it is imported. A second run passes. CI builds once.
- The `ac` deck first printed nothing. In an ngspice `let`, `>` and `<` are taken as redirections, so the operating-point check wrote to a file named `1.1)`. The check now uses `gt` and `lt`.
- In ngspice a control loop variable named `temp` breaks `option temp`, so the bias testbenches use `celsius`.
- After a `dc` or `ac` analysis ngspice makes the new plot the current one, and vectors made with `let` before it are no longer found. `tail_dc` takes its regulation check from `meas` after the sweep, and `tail_settle` keeps its transient figures in `set` variables before its `ac`.
