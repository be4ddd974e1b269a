# hamstack

hamstack is a 14 Gb/s differential driver for a silicon ring modulator, built on IHP SG13G2.
It takes 500 mVpp differential CML data from a 50 ohm source per side and drives each output
into an on-chip 50 ohm back-termination, a pad and the modulator (100 fF in series with 50 ohm).
The output stage is a triple-stacked CML cascode. Two cascode npn13G2 sit above each side of
the switching pair, and compensated dividers drive their bases with a share of the output swing,
so each device carries about a third of the 1.77 V single-ended swing (3.5 Vpp differential) and
none sees more than 1.5 V from collector to emitter.

The datasheet, `doc/datasheet.md`, gives the results at every corner, the swing settings, the
eye budget, the random-jitter estimate and the main curves. `make datasheet` writes it from the last sign-off run.

## Block diagram

```
                 IREF                                   SW1, SW0
                  |                                        |
            +-----v-----+   VX3, VX2, VKA             +----v----+
            |  hs_bias  |-----------------------+     | hs_tail |<--- VBN
            +-----+-----+                       |     +----+----+
      VPD, VTERM, VBN                           |          | TAIL, 37.5 mA (default)
                  |                             v          v
 INP, INN  +------v-----+ PDP, PDN +-------------+ SWP, SWN +-------------+  OUTP, OUTN
 --------->| hs_predrv  |--------->| hs_lvlshift |--------->| hs_outstage |------------->
           +------------+          +-------------+          +-------------+
   50 ohm to VTERM, AC coupled   emitter followers   pair, 2 cascodes a side, dividers,
                                                     keep-alive sinks, 50 ohm loads to VCC
```

| block | contents |
|---|---|
| hs_predrv | 50 ohm input terminations, degenerated npn pair with 0.54 pF across the degeneration, 41.7 ohm loads, 6 mA tail |
| hs_lvlshift | two npn followers (Nx=8) with 8 mA degenerated sinks |
| hs_outstage | switching pair and two cascodes a side (each 2 x Nx=10), dividers with k3 = 0.53 and k2 = 0.21, 1 mA HV NMOS keep-alive sinks, 4 x 200 ohm rppd loads a side (13.9 um wide). Drawn in Magic and simulated from its extraction. |
| hs_tail | the swing reference, an error amplifier that forces 8/15 of VCC across 12 load segments, an HV PMOS mirror and the LV NMOS cascode mirror (37.5:1) into TAIL; SW1 and SW0 select one of four swings from 3.0 to 3.6 V |
| hs_bias | VPD follower, VTERM, VBN with a beta helper, VKA, and the two strings for VX3 and VX2. Every buffer is an open-loop follower. |

## Levels

The dividers set each cascode base to B3 = k3 OUT + (1 - k3) VX3 and B2 = k2 OUT + (1 - k2) VX2.
VX3 and VX2 come from two strings between VCC and a replica of Vt plus 3 Vbe and 1.5 Vbe, so
the off-state stack splits OUT_off - Vt into about three equal parts. The VX3 string gives VCC a
larger share (0.48 V/V), so VX3 falls at 4.3 V and rises less in the cold than 3 Vbe would.
That leaves the top cascode its on-state headroom at the fast, wcs-passive crossings at 4.3 V,
at the cost of about 0.03 V more off-state Vce on the top cascode in the cold at 4.7 V.
The ratios sit below 2/3 and 1/3 because a cascode's Vbe is 0.14 to 0.18 V higher at 37.5 mA
than at the 1 mA keep-alive current, which would otherwise leave the switching pair short of
on-state headroom.

| node | level at tt | set by |
|---|---|---|
| TAIL (Vt) | 0.57 V at 4.3 V, 0.62 V at 4.5 V, 0.66 V at 4.7 V, falling by 0.1 to 0.4 mV/K | VPD less two Vbe |
| VPD | 2.42 V at 4.5 V | three diodes and a resistor fed from IREF and VCC, buffered by a follower |
| VTERM | VPD - 0.4 V | resistive divider from VPD |
| VX3, VX2 | 3.28 V and 2.16 V at 4.5 V (3.19 V and 2.10 V at 4.3 V) | the two strings |
| OUTP, OUTN | VCC - 0.16 V off, 1.77 V lower on | 50 ohm loads, tail, keep-alive and divider currents |

TAIL and VPD are medians over the `eye` bench at tt, at 4.5 V and 4.7 V, in the sign-off run of
commit e1bc233 (0.616 and 0.659 V, 2.420 and 2.467 V), and TAIL at 4.3 V is from the sign-off run
of commit 4bf7e99, whose medians at 4.5 V and 4.7 V were the same to 10 mV. VX3 and VX2 come from
an operating point of the whole driver at zero input at tt, commit 6986fa1, run from a scratch deck that is not committed.

## Pins of hs_driver

| pin | type | value | notes |
|---|---|---|---|
| VCC | supply | 4.3 to 4.7 V, 4.5 V nominal | the only supply |
| GND | supply | 0 V | substrate |
| INP, INN | input | 500 mVpp differential | 50 ohm per side to VTERM on chip (about 2.0 V). Must be AC coupled with at least 10 nF per side, the coupling that every figure was taken at, because the input common mode is set on chip. A DC-coupled CML source saturates the pre-driver. |
| OUTP, OUTN | output | 3.5 Vpp differential (typical) | 50 ohm per side to VCC; OUTP follows INP |
| IREF | input | 200 uA, sunk | bias reference, static |
| SW1 | input | tied to GND or open | swing setting (see below), static; rests at 1.35 to 2.4 V when open (tt) |
| SW0 | input | tied to GND or open | swing setting (see below), static; rests at 1.35 to 2.4 V when open (tt) |

With 10 nF per side the coupling time constant is 1 us, so a run of 15 identical bits
(1.1 ns) droops by about 0.1 %. The pins once allowed 1 nF, at which the design review
(R4-2 in `doc/design_review.rst`) found the crossing spread of a PRBS15 window about doubled
by baseline wander. No figure of this project was taken below 10 nF.

## Swing settings

The tail current is set by a reference current I_ref = VSET/R_ref, mirrored 37.5:1 into TAIL.
R_ref is twelve rppd segments equal to a segment of the output loads (13.9 um by 10.43 um,
200 ohm), and VSET is a tap at 8/15 of VCC on a string of equal rppd units. An error amplifier
(an HV NMOS pair with an npn tail biased from VBN) drives an HV NMOS follower that forces VSET
across R_ref, and a 1:1 HV PMOS mirror with 2.2 kohm in its output drain feeds the current to
the LV NMOS cascode mirror. The ideal swing 2 x TAIL x R' is then a ratio of like resistors times
VCC, so it is flat over the rppd corner and temperature and follows VCC by its own ratio. The
tail current moves against the load instead. At the default setting it is 32.2 to 32.7 mA at
the slow corners (wcs loads, 4.3 V), 39.4 mA at fast_hot and 43.7 mA at fast_cold (bcs loads,
4.3 V and 4.7 V).

Two static pins select the setting. A tied SW1 loads the VSET tap through 33 kohm (RL), a tied
SW0 adds a 24 kohm branch (RP) beside R_ref, and 53 kohm between the pins (RX) makes SW0's
step depend on SW1, so that the four settings spread over 3.0 to 3.6 V. Neither pin drives a MOS
gate. An open pin rests at 2.4 V at tt when both are open, and at 1.35 V when the other is
tied. A tied pin carries its current out
of the pin into GND. The reference has no zero-current state, because its amplifier's tail comes
from VBN, which IREF sets, so no start-up bench applies.

| SW1 | SW0 | setting | ideal swing at 4.5 V | static swing, tt | tail current, tt | supply power, tt | current of a tied pin, tt (largest) |
|---|---|---|---|---|---|---|---|
| tied | open | 0 | 3.00 V | 2.948 V | 31.6 mA | 320.9 mW | SW1 85 uA (99 uA) |
| tied | tied | 1 | 3.20 V | 3.146 V | 33.8 mA | 330.8 mW | SW1 85 uA, SW0 119 uA (139 uA) |
| open | open | 2 (default) | 3.55 V | 3.490 V | 37.5 mA | 348.0 mW | none |
| open | tied | 3 | 3.60 V | 3.539 V | 38.0 mA | 350.6 mW | SW0 119 uA (139 uA) |

The figures are from the `swing` bench of the sign-off run named under Results, the largest pin
currents at fast_cold. The static swing is the difference of the differential output between
the two bit levels. At the default it lies 1.3 % below the ideal swing of the same operating
point (3.537 V at tt, from the model bench), because part of the tail current, such as the cascodes' base currents, never reaches the
on-side load. Every nominal follows VCC by its own ratio, and the worst static swing lies 3.0 %
from its nominal (slow_hot). The reference settles to 1 % within 36 ns of a pin change (slow_hot).
A pin change also moves the tail current by up to 2.9 % for a few nanoseconds, through the
pins' resistors.

The largest setting is as high as the top cascode's on-state headroom allows at the fast,
wcs-passive crossings at 4.3 V with its swing 5 % high (`doc/failures.md`). At the largest
setting, bcs passives and 4.7 V the tail is 44.4 mA and each load holds about 45.5 mA, 93 % of
the 49 mA for which the loads are drawn. The smaller settings have more on-state headroom than
the default, so the on-state rows run at the default and the largest setting.

## Results

The driver is simulated with hs_outstage extracted from its layout and the other four leaves
as schematics with estimated wire loads. Every figure in the first table is from one
`signoff run signoff/hamstack.toml` of commit e1bc233 (its `spec/table.md`), at the five
corners tt, slow_cold, slow_hot, fast_hot and fast_cold, and that run's verdict was SIGNOFF PASS.
The worst figure of each row is given with the corner where it occurred. A row marked "at 4.7 V"
reruns every corner at that supply, and the mismatch row takes 10 seeded samples at tt. Every
row is at the default setting unless it names another. The model's rows come from the model
bench (see Eye model below), whose own simulations use the same netlists. The rows after the
stretch rows are the project's own, from the design review (`doc/design_review.rst`), the level
plan, the eye budget and the swing settings. The datasheet gives every row at every corner and
was generated from this run by `make datasheet` at the commit that it names, whose inputs to
the run are those of e1bc233.

signoff's table prints "met on the schematic" for these rows, because four of the five leaves
are schematics. In every run hs_outstage came from its extraction, as the decks' `cells.spice`
and the run's inputs (`build/layout/hs_outstage.gds`) show.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| differential eye height, PRBS7 at 14 Gb/s | at least 2.8 V | 3.0165 V | slow_hot | met, extracted stage |
| differential eye height, PRBS7 at 14 Gb/s, 10 seeded mismatch samples, no trim | at least 2.8 V | 3.2904 V | tt sample 9 | met, extracted stage |
| peak collector-emitter voltage of any npn13G2 in the driver, at 4.7 V | at most 1.5 V | 1.4061 V | slow_cold vdd=4.7 | met, extracted stage |
| spread of peak Vce across the three stacked devices | at most 0.25 V | 0.12964 V | slow_cold | met, extracted stage |
| small-signal -3 dB bandwidth, differential | at least 9 GHz | 9.3473 GHz | slow_hot | met, extracted stage |
| step overshoot as a share of the swing | at most 10 % | 0.36161 % | slow_cold | met, extracted stage |
| supply power while transmitting PRBS7 | at most 600 mW | 348.46 mW | tt | met, extracted stage |
| bit errors of PRBS7 at 14 Gb/s, sampled at the eye centre | at most 0 | 0 | every corner | met, extracted stage |
| peak-to-peak ringing from 0.3 ns to 1.5 ns after a step, as a share of the swing | at most 2 % | 0.25977 % | slow_cold | met, extracted stage |
| eye height of the model against the transistors | at most 10 % | 0.51003 % | tt | met, model |
| differential eye height at typical | at least 3.2 V | 3.3084 V | tt | met, extracted stage (stretch) |
| deterministic jitter of PRBS15 at 14 Gb/s, from the model | at most 0.12 UI | 0.019013 UI | fast_cold | met, model (stretch) |
| differential offset of the input levels at the pins, which a frozen bit level would show | at least -25, at most 25 mV | 0.0039435 mV | fast_cold | met, extracted stage |
| least on-state Vce of the switching pair | at least 0.5 V | 0.60702 V | slow_hot | met, extracted stage |
| least on-state Vce of any of the three stacked levels | at least 0.5 V | 0.59601 V | fast_hot | met, extracted stage |
| least TAIL voltage over the settled patterns, at the data crossings | at least 0.43 V | 0.48642 V | slow_hot | met, extracted stage |
| largest \|Vds\|, \|Vgs\| or \|Vgd\| of any MOS device in the driver as a share of its rating (sg13_hv 3.6 V, sg13_lv 1.32 V), at 4.7 V | at most 100 % | 70.902 % | slow_cold vdd=4.7 | met, extracted stage |
| tail current change from TAIL = 0.55 V over 0.40 to 1.0 V | at most 2 % | 1.2758 % | fast_hot | met, hs_tail schematic |
| worst static swing of the four settings against its nominal, which follows VCC by its own ratio | at most 5 % | 3.0051 % | slow_hot | met, extracted stage |
| least static swing step between neighbouring settings, as a share of the lower | at least 1 % | 1.4099 % | fast_hot | met, extracted stage |
| worst \|Vds\|, \|Vgs\| or \|Vgd\| of any MOS device of the driver as a share of its rating, every setting at both bit levels, at 4.7 V | at most 100 % | 70.9 % | slow_cold vdd=4.7 | met, extracted stage |
| worst settling of the tail current to 1 % after a change of the setting pins | at most 100 ns | 35.409 ns | slow_hot | met, hs_tail and hs_bias schematics |
| eye height at the smallest setting as a share of its ideal swing at the corner's supply | at least 85 % | 89.675 % | slow_hot | met, extracted stage |
| eye height at the largest setting as a share of its ideal swing at the corner's supply | at least 85 % | 88.904 % | slow_hot | met, extracted stage |
| peak collector-emitter voltage of any npn13G2 in the driver at the largest setting, at 4.7 V | at most 1.5 V | 1.4077 V | slow_cold vdd=4.7 | met, extracted stage |
| small-signal -3 dB bandwidth, differential, at the largest setting | at least 9 GHz | 9.3369 GHz | slow_hot | met, extracted stage |
| least on-state Vce of any of the three stacked levels at the largest setting | at least 0.5 V | 0.58816 V | fast_hot | met, extracted stage |
| worst settling of the bias followers and the beta helper to 1 mV after a load step | at most 5 ns | 3.215 ns | slow_hot | met, hs_bias schematic |
| eye height of the model, PRBS15 at 14 Gb/s less its mismatch and supply terms | at least 2.8 V | 3.0026 V | slow_hot | met, model |
| model's crossing spread against the transistors' on a PRBS15 window of the longest runs: the difference over the larger of a quarter of the transistors' spread and 0.003 UI | at most 1 | 0.49666 | tt | met, model |

The drawn stage's own configuration, `signoff/hs_outstage.toml`, holds the stage alone to the
specification's stress limit. Its figures are from one `signoff run signoff/hs_outstage.toml`
of commit c518f60, whose circuits are those of the run above, and that run's verdict was
SIGNOFF PASS. The stage bench prints its stress figure only when the driver transmits the
pattern with no bit error, so that a stack that does not switch cannot pass.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| peak collector-emitter voltage of the six stacked npn13G2 of the output stage, PRBS7 at 14 Gb/s, at 4.7 V | at most 1.5 V | 1.4061 V | slow_cold vdd=4.7 | met, extracted |
| DRC, the kit's KLayout deck | no violation | none | - | met |
| LVS against `cells/hs_outstage.sch` | match | match | - | met |

Every planted fault is caught in the run above.

| fault | slip | caught by |
|---|---|---|
| `follower_nx_default` | the level shifter's followers left at the symbol's default Nx=1 | bandwidth, 6.249 GHz at slow_hot |
| `tail_reference_wide_eye` | the tail mirror's reference device pasted from its cascode at 160 um, so the swing falls to about 40 % | eye height, 1.329 V at slow_cold |
| `tail_reference_wide_model` | the same slip, judged by the model's own row | the model's eye, 1.282 V at slow_cold |
| `reference_rsil` | the twelve segments of R_ref drawn as rsil, sized to 200 ohm each at tt | swing accuracy, 20.5 % at fast_cold and 10.4 to 19.2 % at the other corners besides tt (1.2 %) |
| `load_head_open` | the Via2 row at the output head of one load segment a side left out | LVS |

The tail slip is planted twice so that the model is seen to move with the circuit. The model
takes the tail current from its own simulation of hs_tail, so its eye falls with the
transistors' eye.

![Eye at tt](doc/eye_tt.png)

The eye above is the tt run of the sign-off of commit e1bc233, drawn by `python3 -m hamstack.plot build/signoff/hamstack/spec/eye/tt doc/eye_tt.png`.
The crossings sit at 0.5 and 1.5 UI, and the grey line marks the sampling phase of the height figure.

### Crossings

The specification's ranges allow ten corners that no locked corner covers: slow and cold at
4.7 V, fast and hot at 4.7 V, and slow transistors with bcs passives or fast transistors with
wcs passives, each at -20 C and 85 C and at 4.3 V and 4.7 V. `crossings/crossings.toml`
includes `signoff/hamstack.toml` and adds them, so `make crossings` runs every row, those of the
swing settings too, at fifteen corners with `--only spec` and records the table in
`doc/crossings.md`, failures too. CI does not run it. The record is of commit c518f60 with the
documentation being edited (hence `-dirty`); the later commits widen operating-point checks of
the benches and change no circuit. Every row held at all fifteen corners except one, which
stands in `signoff/pending` as out of reach after recorded attempts (`doc/failures.md`):

- `swing_accuracy`: the worst static swing lies 6.13 % and 6.16 % below its nominal at
  slow_bcs_hot_4v3 and slow_bcs_hot_4v7 against 5 %. With bcs passives the pre-driver's rppd
  loads give 10 % less drive, and the ss pair at 85 C leaves a share of its 39 mA on the off
  side. A pre-driver with 10 % larger loads reached 4.97 %, but it would give 550 mVpp where the
  specification gives it 500 mVpp.

The two crossing cases that stood open before are closed, because the swing no longer follows
the load. The top cascode's on-state Vce at fast_wcs_cold_4v3, once 0.42 V, is 0.544 V at the
default setting and 0.536 V at the largest. The model's budgeted eye at the slow, bcs-passive hot
crossings, once 2.751 V, is 2.836 V at slow_bcs_hot_4v7. The tightest other figures are the eye
(2.967 V), TAIL at the data crossings (0.439 V) and the peak Vce at 4.7 V (1.434 V, the VPD
follower), each at slow_bcs_hot_4v3, and the tail's compliance at the largest setting (1.71 % at
slow_bcs_hot_4v7).

## Eye model

The eye model, `hamstack/model.py`, builds the eye from figures that its own command bench,
`model` (`hamstack/modelbench.py` with the decks in `benches/model/`), simulates at each corner
on the same netlists as the other benches, hs_outstage extracted. The bench shares no result
with the other benches, so it runs the whole driver's PRBS7 eye again to compare with.

| quantity | taken from |
|---|---|
| tail current I | hs_tail at the default setting, with VBN and TAIL held at their levels in the static operating point, so the swing comes from the simulated reference and tail |
| output resistance R' | operating points with 100 uA into and out of each output |
| keep-alive current | hs_outstage alone with its bias pins held and both inputs off |
| gain G | differential .ac of the whole driver at 100 MHz, at the balanced point |
| poles and zeros | a rational fit of that .ac response, 10 MHz to 50 GHz |
| k3, k2 and the levels | operating points with the input held at either bit level, at the corner's supply and at 4.3 V and 4.7 V |
| mismatch | the same operating points for seeds 1 to 8, with the PDK's mismatch sections |
| output noise | .noise of the differential output at the balanced point |
| transistor crossings | the whole driver's transient over a window of PRBS15, at tt only |

The single-ended amplitude is A = I R'. A limiter, A tanh(G x / A), switches the source EMF x,
which has the testbenches' 20 ps edges, and the fitted poles and zeros shape the result. The fit
has at most six poles and must hold 0.5 dB and 5 degrees over the band. Its pure delay is
dropped, and so are its pole-zero pairs below 100 MHz, which are the transistors' self-heating
at the balanced point (`doc/failures.md`). The model runs PRBS7 as the eye bench does, and
PRBS15 (x^15 + x^14 + 1) for its own figures.

The PRBS15 eye is split into four losses that sum with it to the ideal swing 2 A:

- bandwidth: 2 A less twice the limiter's output times the pulse response at the sampling phase;
- ISI: the rest of the PRBS15 eye's closure at that phase, from the pulse response's tails;
- mismatch: three sigma of the static swing over the eight seeds, plus the swing lost to three
  sigma of the pre-driver's output offset at the switching pair;
- supply: the static swing at the corner's supply less the least swing over 4.3 to 4.7 V. The
  swing follows VCC by design, so at a corner above 4.3 V this term is the swing that the same
  corner would lose at 4.3 V (0.16 V at tt, 0.32 V at fast_cold).

`eye_height_v` is 2 A less the four losses, so it budgets mismatch and supply on top of the
simulated pattern. Deterministic jitter is the peak-to-peak spread of the PRBS15 crossings. The
random-jitter estimate divides the rms output noise by the mean slope at the crossings. Stress
at 4.7 V follows from the off side's peak level, k3, k2 and the off devices' Vbe at the
keep-alive current.

The crossings come from a second path that keeps the slow pairs, because the self-heating
tails move the edges that follow PRBS15's long runs. The pairs' product P(s), unity above
them, is read as a thermal loop 1/(1 + T(s)) with T = 1/P - 1. The tail current sets a
switched stage's swing, so the loop enters as an offset T[y]/G at the limiter's input, where y
is the limiter's output, and it moves the edges but not the levels. The offset keeps the
pairs' size and time constant but not their sign. At the balanced point the
self-heating of the switching pair and the pre-driver lowers the gain, while in switching the
device that held a run is the hot one and holds its state, so the next edge comes late
(`doc/failures.md`). The eye height and the loss split keep the path without the pairs.

The model bench holds this path against the transistors at tt. A deck runs the whole driver
over a window of PRBS15 (its last 390 bits, five thermal time constants, then its first 80,
which hold the runs of 15 ones and 14 zeros and then 13, 12 and 11 zeros) from the same
stimulus as the eye. The model runs the same bits. Over the window's last 100 bits each
crossing is taken against its own bit edge, and `dj_window_transistor_ui` and
`dj_window_model_ui` are the peak-to-peak spreads. `dj_window_ratio` is their difference over
the larger of a quarter of the transistors' spread and 0.003 UI, and the row `model_jitter`
holds it to 1.

The figures below are from the model bench of the same run (commit e1bc233). On the PRBS15
window at tt the transistors' crossing spread was 0.0134 UI and the model's 0.0117 UI
(`dj_window_ratio` 0.497).

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| transistor PRBS7 eye (V) | 3.308 | 3.114 | 3.017 | 3.177 | 3.559 |
| model PRBS7 eye (V) | 3.292 | 3.091 | 3.038 | 3.178 | 3.548 |
| agreement (%) | 0.51 | 0.76 | 0.71 | 0.05 | 0.31 |
| ideal swing 2 A (V) | 3.537 | 3.370 | 3.364 | 3.383 | 3.704 |
| bandwidth loss (V) | 0.133 | 0.145 | 0.183 | 0.121 | 0.082 |
| ISI loss (V) | 0.112 | 0.134 | 0.143 | 0.084 | 0.073 |
| mismatch loss (V) | 0.038 | 0.037 | 0.035 | 0.036 | 0.040 |
| supply loss (V) | 0.160 | 0.000 | 0.000 | 0.000 | 0.320 |
| model PRBS15 eye, budgeted (V) | 3.094 | 3.055 | 3.003 | 3.142 | 3.188 |
| deterministic jitter (UI) | 0.0181 | 0.0175 | 0.0173 | 0.0186 | 0.0190 |
| random jitter, estimate (ps rms) | 0.038 | 0.040 | 0.042 | 0.038 | 0.034 |
| peak Vce at 4.7 V, model (V) | 1.374 | 1.402 | 1.374 | 1.340 | 1.374 |

The source in these runs has identical edges and no jitter of its own, so the deterministic
jitter is the driver's own ISI and self-heating. The random-jitter figure is an estimate from `.noise` at the
balanced operating point. It leaves out the noise of the switching transients, which ngspice
cannot simulate, and flicker noise below 10 MHz.

## Layout

![hs_outstage](doc/hs_outstage_layout.png)

hs_outstage is drawn by one Magic script, `layout/hs_outstage.tcl`, and `make layout` builds
`build/layout/hs_outstage.gds`. The npn13G2 devices are the kit's KLayout PCell at Nx=10
(`layout/npn13g2.py`), read into Magic as fixed cells. The rppd and cap_cmim are Magic's own
devices, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves out of the
resistors. The cell is 154 um by 46 um (7090.2 um2).

- The two halves are mirror images about the centre line, and each stack is one column from
  its loads down to its switching devices, with the two devices of each level side by side.
- The pair's emitters meet on the centre line in one TopMetal1 TAIL strap, whose 4 um stub
  carries the largest tail, 48 mA, at 80 % of its rating.
- Each divider stands beside the stack that it drives. C31 and C32 share one bottom plate on
  B3, and C21 and C22 one on B2, so each capacitor sees the same node wiring.
- Each load is four 200 ohm segments, 13.9 um wide and 10.43 um long, sized for 49 mA held a
  side, the largest tail over the swing settings with bcs passives at 4.7 V. The head contacts
  carry 99.6 % of their rating for a held level and 53 % on the PRBS average, and the loads
  heat by about 14.5 K on PRBS by the rppd model's own thermal conductances (27.5 K with oxide
  alone as the bound). The comments in the script give each rating of the SG13G2 Process
  Specification that was used.
- The loads overhang the collectors by 14 um, so the output plate carries up to 12.3 mA
  sideways. It is Metal3 over Metal2, with Metal4 added over the outer device, and the Metal2
  stops short of the load heads, so that each head reaches the plate through its own Via2 row.
- X1P, X2P, X1N and X2N are labelled with the ports, so that a testbench can probe them.

The extraction is capacitance only. It adds 32.8 fF to each output, against the 12 fF wire
estimate that it replaces, 9.2 fF to SWP and SWN and 46.9 fF to TAIL, with 487.8 fF of wiring
in all (`signoff run signoff/hs_outstage.toml --only drc,lvs,pex`). At slow_hot the
bandwidth falls by about 0.03 GHz for every femtofarad on the outputs, which is why the loads
are kept compact and the output plate is on Metal3. The loads' width cost 0.33 GHz at
slow_hot, which the layout could not give back, so the pre-driver's degeneration capacitor
went from 0.49 to 0.54 pF.

Note that the extracted netlist calls rppd without `postsim=1`, so the resistor model's own
area capacitance and Magic's extracted head and body capacitance may both be counted. A
scratch run with `postsim=1` on the loads gave 9.52 GHz at slow_hot against 9.22 GHz, so the
signed-off bandwidth errs on the low side by up to 0.3 GHz.

## Running it

`make` netlists the five leaf schematics with xschem, draws hs_outstage with Magic and writes
the PRBS7, step and PRBS15 window stimuli.
The driver runs at typical with

    make && signoff sim signoff/hamstack.toml eye --corner tt

and the tests of the measurement code run with

    make test

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last
`signoff run signoff/hamstack.toml`. It fails unless every input of that run still has the hash
that the run recorded, and it names the commit that it was run from.

`make signoff` runs the whole sign-off of both configurations, `signoff/hamstack.toml` (the
whole driver, every bench at every corner) and `signoff/hs_outstage.toml` (the drawn stage's
DRC, LVS and stress row), and prints the open items of `signoff/pending`. `.ci/run` does the
same and fails unless both verdicts are PASS or OPEN. The project needs the `signoff` command of this machine to judge its
benches, and only a run whose last line is SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict
means that every failing item is listed in `signoff/pending`.

The leaf cells are xschem schematics in `cells/`, and `cells/hs_driver.spice` wires them with
estimated wire loads for the routes between the blocks. The benches in `benches/` are plain ngspice decks. Their post scripts run
the Python package `hamstack` on the waveforms that each deck writes. The block testbenches used
while designing are in `benches/blocks/` (`make block BENCH=benches/blocks/NAME.sp CORNER=tt`, with
CORNER one of tt, ss and ff).
Design failures met so far are noted in `doc/failures.md`, and the design review in
`doc/design_review.rst`.

Python needs numpy, scipy, matplotlib and pytest, which `.ci/run` installs. The layout needs
Magic, netgen, KLayout and `$PYTHON_EXE` with the klayout module, which CI checks for.
