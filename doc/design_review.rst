Design review
=============

The plan was reviewed twice before the circuits were drawn, by reviewers who had only the
specification and the plan. Each finding below was shown by a worked case. We keep the
findings here with the fix and the run that now covers each one. Runs are named by bench,
corner and figure of ``signoff/hamstack.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The 10 nF input coupling holds its charge for about 1 us. A source that starts on a
       bit level freezes a 250 mV differential offset into the run, so the zeros sit at 0 V and
       the step bench sees half a step.
     - high
     - The source EMF is 1 Vpp differential and sits at zero differential for the operating
       point and the first 100 ps.
     - ``eye`` at every corner, ``input_swing_mv`` and ``input_offset_mv``; row
       ``input_levels``; the stimulus tests in ``tests/test_stimulus.py`` and the frozen-level
       case in ``tests/test_eye.py``.
   * - DR2
     - At turn-on the top cascode must raise its Vbe from microamps while B3 still holds its
       off level, which put 1.52 to 1.58 V on it at fast_cold and 4.7 V.
     - high
     - A 1 mA keep-alive sink (HV NMOS) at each switch collector keeps both cascodes on. The
       B3 capacitors are sized against the base charge.
     - ``eye`` at every corner at 4.7 V, ``vce_peak_v`` with the device and time of the peak;
       row ``vce_peak``.
   * - DR3
     - With untrimmed 2/3 and 1/3 ratios the switching pair's on-state Vce fell to 0.31 to
       0.36 V at slow_cold and 4.3 V, and trimming the ratios with ground-referenced bases put
       1.7 V on the top device.
     - high
     - Keep-alive current, trimmed ratios, and VX3 and VX2 taken from strings between VCC and
       a Vt replica. The ratios were trimmed further after simulation (k3 = 0.53, k2 = 0.21),
       because the on-off Vbe step is 0.14 to 0.18 V rather than 0.1 V.
     - ``eye`` at slow_cold and slow_hot, ``vce_on_min_v``; row ``switch_on_state``.
   * - DR4
     - The two dividers shunt each output with 750 ohm, so 35 mA gave 2.79 V of eye at
       fast_cold.
     - medium
     - TAIL raised to 37.5 mA and the swing computed with the dividers in parallel.
     - ``eye`` at fast_cold, ``eye_height_v``; row ``eye_height``.
   * - DR5
     - With the modulator's series 100 fF and 50 ohm and the earlier poles at 30 to 40 GHz
       the chain gave 8.5 to 9.1 GHz at slow_hot.
     - high
     - Output node capacitance budgeted, earlier poles above 60 GHz. The pre-driver's
       degeneration carries 0.54 pF, which places a zero near 15 GHz.
     - ``ac`` at slow_hot, ``bw_ghz``; row ``bandwidth``.
   * - DR6
     - Both switches carry half the tail at each crossing, so TAIL dips by about 67 mV, below
       an npn mirror's 0.4 V floor.
     - medium
     - TAIL at least 0.43 V at every crossing. hs_tail is an LV NMOS cascode mirror that
       holds 2 % down to 0.40 V. Vt is 0.57 V at 4.3 V and falls slightly with temperature,
       because the dip is deepest in the cold.
     - ``tail_dc`` at every corner, ``tail_error_pct``; row ``tail_compliance``. ``eye`` at
       every corner, ``tail_min_v``; row ``tail_headroom``.
   * - DR7
     - A 100 kohm resistor across each reference source added 18 % to IREF.
     - medium
     - 2 Mohm in parallel with each reference source in every testbench.
     - ``eye`` at every corner, ``iref_ua``. The swing is now set inside hs_tail by two
       pins that carry no reference current.
   * - DR8
     - The stress line left out the range of Vt, the spread allowance and the larger slow
       swing, which gave 1.51 V at slow_cold and 4.7 V.
     - medium
     - The peak is budgeted as (OUT_off - Vt,min)/3 plus the turn-on step, a third of the
       overshoot and half the spread. Vt rises with VCC.
     - ``eye`` at every corner at 4.7 V, ``vce_peak_v``; row ``vce_peak``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - One string from VCC to Vt + Vbe cannot give VX3 and VX2 their VCC share and their
       temperature slope at once. B3 must carry a whole cascode Vbe and would get a fifth of it,
       which moves the off-state split by 65 mV over temperature.
     - high
     - Two strings from VCC, ending at Vt + 3 Vbe (VX3) and Vt + 1.5 Vbe (VX2) with the
       diodes at the keep-alive density, tapped at (2/3 - k3)/(1 - k3) and
       (1/3 - k2)/(1 - k2) of the way up to VCC.
     - ``benches/blocks/bias_levels.sp`` at tt, ss and ff (VX errors against the target);
       ``eye`` at every corner at 4.7 V, ``vce_peak_v`` and ``vce_spread_v``.
   * - R2-2
     - A buffered bias rail with poor phase margin is not seen by the step bench, because the
       data step hardly loads it and its ringing is common-mode.
     - medium
     - Every bias buffer is an open-loop follower. The beta helper on VBN and each follower
       get a load step of their own.
     - ``bias_step`` at every corner, ``settle_ns``; row ``bias_settling``.
   * - R2-3
     - The inputs work only when AC coupled. A DC-coupled CML source would pull the inputs to
       about 3.25 V and saturate the pre-driver.
     - medium
     - The pin table states that INP and INN must be AC coupled, with the least capacitance.
     - The pin table of the README. No testbench, because a DC-coupled source is outside the
       stated use.

Review of the first cut
-----------------------

The first cut was read as netlists and simulated outside the project's own benches, at tt
and at the crossings of the specification's ranges. One serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - hs_bias's VPD follower (QF0 to QF2, 3 x Nx=10 under the 33 ohm collector resistor
       RFC) sat at 1.498 V Vce, static, at ff with bcs passives, 85 C and 4.7 V in the whole
       driver's eye deck. No corner was both fast and hot, so the stress row never saw it.
     - high
     - A corner fast_hot (ff, bcs, 4.3 V, 85 C), so the stress row's 4.7 V rerun covers it.
       RFC lengthened to 38 ohm, which puts the follower at 1.37 V there and keeps 0.62 V on
       it at slow_cold and 4.3 V.
     - ``eye`` at fast_hot at 4.7 V, ``vce_peak_v`` with the device named; row
       ``vce_peak``.

Review of the plan for the drawn stage
--------------------------------------

The plan for drawing the output stage, the fifth corner, the crossings and the planted
faults was read by a reviewer who had no part in it. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-2
     - A circuit fault planted in hs_outstage's schematic stops working once the stage is
       drawn. It either breaks the LVS match, which is a crash and no catch, or the unpatched
       layout is simulated and nothing fails.
     - high
     - Circuit faults are planted in blocks that stay schematic. The first one leaves the
       level shifter's followers at the symbol's default Nx=1.
     - The ``[[fault]]`` entries of ``signoff/hamstack.toml``.
   * - R3-3
     - A stage bench without the pre-driver leaves the level shifter's bases with no DC path,
       so the pair and tail are off and the stress figure reads a dead stack. Under a layout
       fault only nets labelled in the top cell can be probed.
     - high
     - The ``stage`` bench runs the whole driver's PRBS7 fixture with the extracted stage and
       the four schematic leaves. X1P, X2P, X1N and X2N are labelled in the layout.
     - ``stage`` in ``signoff/hs_outstage.toml`` at every corner at 4.7 V, ``vce_peak_v``;
       row ``stage_vce_peak``.
   * - R3-4
     - A crossings script with its own runner and judge would duplicate what signoff checks.
     - medium
     - A configuration outside ``signoff/`` includes ``signoff/hamstack.toml`` and adds the
       ten crossing corners. It runs with ``--only spec``, and its table is the record.
     - ``make crossings``, ``doc/crossings.md``.
   * - R3-5
     - The kit's GDS npn13G2 is Nx=1 only. Twenty of them do not match two Nx=10 devices in
       LVS, and they add area and collector capacitance.
     - medium
     - Each Nx=10 device is the kit's KLayout PCell, generated alone and read into Magic.
     - LVS of hs_outstage in ``signoff/hs_outstage.toml``.
   * - R3-6
     - A 10 um rppd segment carrying 9.7 mA on the on side exceeds the rating of its single
       contact row (29 contacts at 0.3 mA), and 74.5 mW in about 300 um2 of poly heats the
       loads by tens of kelvin, which the rppd model does not simulate.
     - medium
     - Load segments sized by the Process Specification's contact, via, metal and Rppd current
       densities and by an estimated temperature rise, with their capacitance inside the
       bandwidth budget.
     - The sizing comments in ``layout/hs_outstage.tcl``; ``ac`` at slow_hot on the extracted
       stage, row ``bandwidth``.

Review of the built specification, and of the plan beyond it
------------------------------------------------------------

The built driver, with hs_outstage drawn and extracted and the model and datasheet made,
was read as netlists and waveforms and run outside the project's own benches: other patterns,
input levels and edges, supply ripple, the least input coupling that the pins allowed, other
swing currents and the passives-against-transistors crossings. Every binding row held in every
case. A reviewer who had no part in the plan then read the work planned beyond the
specification. The findings that the swing settings answer are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The model's deterministic jitter left out the slow pole-zero pairs (the npn13G2
       self-heating tails) that it drops for its eye height. On a PRBS15 window that holds the
       pattern's longest runs, the transistors' crossing spread at tt was several times the
       model's PRBS15 figure.
     - medium
     - The model's crossings come from a path that keeps the slow pairs as a thermal offset
       at the limiter's input. The eye height keeps its own path.
     - The transistors' PRBS15 window (the 15 ones and 14 zeros with 390 bits before them)
       in the ``model`` bench at tt, ``dj_window_ratio``; row ``model_jitter``. The sign of
       the thermal term is noted in ``doc/failures.md``.
   * - R4-2
     - The pins allowed AC coupling down to 1 nF a side, but every figure was taken at 10 nF.
       At 1 nF the PRBS15 window's crossing spread about doubles, from baseline wander over
       the runs of 15.
     - low
     - The pin table asks for the coupling that the figures were taken at, at least 10 nF a
       side, a 1 us time constant with the 50 ohm source and termination.
     - The pin tables of the README and the datasheet; ``benches/driver_fixture.sp``, which
       every bench includes, at 10 nF.
   * - R4-3
     - A flat swing needs a tail that follows 1/R'. At the default setting, fast_hot and
       4.7 V, the tail was 43.8 mA and the held level 44.9 mA, 113 % of the loads' head
       contacts as drawn for 38.6 mA. A larger setting would reach about 123 %.
     - high
     - The loads were redrawn for 49 mA held (four 13.9 um by 10.43 um segments a side, head
       contacts at 99.6 % of their rating at 49 mA). The bandwidth that the width cost was
       bought back by the output plate's metal and a larger pre-driver zero. The largest
       setting is 3.60 V, whose tail is 44.4 mA at fast_cold.
     - The ratings in ``layout/hs_outstage.tcl``; ``swing`` at every corner and at 4.7 V,
       ``tail_s3_ma``; rows ``tail_compliance`` (at the largest setting), ``bandwidth``,
       ``bandwidth_max`` and ``vce_peak_max``.
   * - R4-4
     - At the fast, wcs-passive crossing at -20 C and 4.3 V the top cascode was at 0.42 V
       on-state. A 3.9 V setting would lift it only to about 0.45 V, and within the 5 %
       accuracy band the default itself could reach 0.48 V.
     - medium
     - The swing follows the loads, and the VX3 string gained a larger share of VCC, so VX3
       falls with VCC and rises less in the cold. The largest setting is 3.60 V, which keeps
       the top cascode at 0.508 V at fast_wcs_cold_4v3 with its swing 5 % high.
     - ``make crossings``, rows ``stack_on_state`` and ``stack_on_state_max`` at every crossing
       (``doc/crossings.md``); the runs with the swing 5 % high in ``doc/failures.md``.
   * - R4-5
     - Once all five leaves are drawn, a circuit fault planted in a schematic alone breaks
       LVS or changes nothing that is simulated, so no circuit fault would be caught.
     - high
     - Each circuit fault is one patch to both the schematic and the block's Magic script
       (the level shifter's followers at Nx=1, the tail mirror's reference at 160 um, R_ref
       as rsil), so that LVS matches and the extraction carries it. One layout fault, the
       pre-driver's PDN strap drawn the long way round the block on Metal1, passes LVS and
       is caught by a simulation row.
     - The fault entries of ``signoff/hamstack.toml``, each caught in the sign-off run of commit
       070a362 with every leaf extracted (``README.md``, Results).
   * - R4-7
     - An HV PMOS mirror feeding the tail's input at about 0.8 V would see 3.9 V from drain to
       source at 4.7 V, over its 3.6 V rating, and no row read MOS voltages.
     - medium
     - RD (2.2 kohm) in the HV PMOS mirror's output drain. The stress code reads every MOS
       device's |Vds|, |Vgs| and |Vgd| against its rating (sg13_hv 3.6 V, sg13_lv 1.32 V) and
       names the worst.
     - ``eye`` at every corner at 4.7 V, row ``mos_stress``; ``swing`` at 4.7 V, every setting
       at both bit levels, row ``swing_mos_stress``.

Review of the swing reference, before the drawing
-------------------------------------------------

The landed swing reference and the blocks around it were read as netlists, waveforms and plots
and run outside the project's own benches at other settings, corners, supply ramps and pin
states. Every binding row held. The first three findings are faults of principle that a drawing
would freeze, so they were repaired before any other leaf was drawn. A reviewer who had no part
in the plan then read the repairs and added the last four.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The pre-driver's tail was (VBN - Vbe)/R7 with VBN - Vbe = IREF x R0, so its swing was
       IREF x R0 x R5/R7, a fixed current times an absolute rppd. With bcs passives it drove
       about 10 % less, and the static output swing lay 6.13 % and 6.16 % below its nominal at
       slow_bcs_hot_4v3 and slow_bcs_hot_4v7.
     - high
     - VBP, a reference of its own in hs_bias: a replica of the pre-driver's tail device, whose
       collector an error amplifier holds at VCC/3 across rppd units of the loads' length, sets
       the tail, so the pre-driver's swing is a ratio of like resistors times VCC (500 mVpp at
       4.3 V, following VCC).
     - ``swing`` at every corner, row ``predrv_swing``; ``swing_accuracy`` at the crossings
       (``doc/crossings.md``).
   * - R5-2
     - The four settings were 3.00, 3.20, 3.55 and 3.60 V ideal at 4.5 V, steps of 0.20, 0.35
       and 0.05 V, and the largest sat 1.4 % above the default.
     - medium
     - The default (both pins open) is the largest setting, 3.60 V, and the others step down by
       0.30 V to 2.70 V.
     - ``swing`` at every corner, rows ``swing_step_evenness`` (largest step over the least at
       most 1.5) and ``swing_monotonic``.
   * - R5-3
     - QT, the npn tail of the swing reference's error amplifier, sat at 0.35 V Vce at the
       smallest setting, the slow corners and 4.3 V.
     - medium
     - VSET stays fixed at every setting, so the amplifier's inputs no longer move with the
       pins, and the amplifier's mirror load was resized for its margin beyond Vdsat.
     - ``swing`` at every corner at 4.3, 4.5 and 4.7 V, every setting at both bit levels, rows
       ``reference_npn_headroom`` (QT at least 0.5 V) and ``reference_mos_headroom`` (every
       MOS of the amplifier, follower and mirror at least 0.1 V beyond Vdsat).
   * - R5-4
     - No bench ramped the supply. Once one did, Q0 (1.73 V) and QR2 (1.71 V) in hs_bias went
       over the row at slow_cold while VCC passed 1.7 V and 3 V, and the pre-driver's VBP loop
       left its replica at the full supply until the ramp's end.
     - medium
     - A diode of its own size above Q0 and above QR2, so that neither sees more than one Vbe
       while it carries nothing. The VBP loop's late start is open: six recorded attempts at a
       start-up either left QB over the row or broke an operating point elsewhere
       (``doc/failures.md``), and the two ramp rows stand in ``signoff/pending``.
     - ``ramp`` at every corner, VCC and IREF from 0 V to 4.7 V in 100 ns, rows
       ``ramp_vce_peak``, ``ramp_mos_stress`` and ``ramp_settling``; a 1 us ramp recorded in
       ``doc/failures.md``.
   * - R5-5
     - The README gave VX3 and VX2 from an operating point of a scratch deck, and a bandwidth
       with ``postsim=1`` from a scratch run.
     - low
     - The ``ac`` bench prints VPD, TAIL, VX3 and VX2 at its zero-input operating point, and the
       datasheet's level table is made from it. The ``postsim=1`` figure was dropped.
     - ``ac`` at every corner; the datasheet's level table.
   * - R5-6
     - A pre-driver tail 10 % larger with bcs passives reached only 5.30 % at the slow,
       bcs-passive hot crossings, because the switching pair's tail follows 1/R' and needs more
       drive there, and more pre-driver current lowers TAIL where it had 9 mV of margin.
     - high
     - The static swing was budgeted term by term at that crossing (``doc/failures.md``), each
       setting was centred on its nominal at tt, and Vt was raised by about 25 mV.
     - ``swing_accuracy`` and ``tail_headroom`` at every crossing (``doc/crossings.md``).
   * - R5-7
     - A tap across VCC alone would cost 4.4 % at 4.3 V, and the swing reference's current
       moved with the setting pins, so a pre-driver fed from it would give about 375 mVpp at a
       0.75 setting.
     - medium
     - The pre-driver's reference is a branch of its own in hs_bias that no pin reaches, and its
       nominal follows VCC from 500 mVpp at 4.3 V.
     - ``swing``, row ``predrv_swing`` at every corner and every setting.
   * - R5-8
     - Pins tied to GND could only lower I_ref by pulling VSET down, and at 0.75 of its default
       VSET would leave QT at about 0.18 V Vce.
     - medium
     - VSET is fixed. A pin tied to VCC injects a current into VREF through rppd of the VSET
       string's width, so the follower and the tail carry less; an open pin rests at VREF. No
       pin drives a MOS gate.
     - ``swing`` at every setting, rows ``reference_npn_headroom`` and
       ``reference_mos_headroom``; ``tail_settle`` after every pin change.
   * - R5-9
     - Extraction is capacitance only and the top estimated capacitance only, so no bench saw
       an IR drop in the routes between blocks.
     - high
     - ``cells/hs_driver.spice`` carries a resistance on VPD, TAIL, VBN and VBP and on each
       block's GND return, each with its metal, width, length and drop, and the stress code
       reads the split nets.
     - Every row of ``signoff/hamstack.toml``, which simulates the top with these resistances.
