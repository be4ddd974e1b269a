# hamstack

hamstack is a 14 Gb/s differential driver for a silicon ring modulator, built on IHP SG13G2.
It takes 500 mVpp differential CML data from a 50 ohm source per side and drives each output
into an on-chip 50 ohm back-termination, a pad and the modulator (100 fF in series with 50 ohm).
The output stage is a triple-stacked CML cascode. Two cascode npn13G2 sit above each side of
the switching pair, and compensated dividers drive their bases with a share of the output swing,
so each device carries about a third of the 1.77 V single-ended swing (3.5 Vpp differential) and
none sees more than 1.5 V from collector to emitter.

## Block diagram

```
                 IREF                                     ISW
                  |                                        |
            +-----v-----+   VX3, VX2, VKA             +----v----+
            |  hs_bias  |-----------------------+     | hs_tail |
            +-----+-----+                       |     +----+----+
      VPD, VTERM, VBN                           |          | TAIL, 37.5 mA
                  |                             v          v
 INP, INN  +------v-----+ PDP, PDN +-------------+ SWP, SWN +-------------+  OUTP, OUTN
 --------->| hs_predrv  |--------->| hs_lvlshift |--------->| hs_outstage |------------->
           +------------+          +-------------+          +-------------+
   50 ohm to VTERM, AC coupled   emitter followers   pair, 2 cascodes a side, dividers,
                                                     keep-alive sinks, 50 ohm loads to VCC
```

| block | contents |
|---|---|
| hs_predrv | 50 ohm input terminations, degenerated npn pair with 0.49 pF across the degeneration, 41.7 ohm loads, 6 mA tail |
| hs_lvlshift | two npn followers (Nx=8) with 8 mA degenerated sinks |
| hs_outstage | switching pair and two cascodes a side (each 2 x Nx=10), dividers with k3 = 0.53 and k2 = 0.21, 1 mA HV NMOS keep-alive sinks, 4 x 200 ohm rppd loads a side (11.5 um wide). Drawn in Magic and simulated from its extraction. |
| hs_tail | LV NMOS cascode mirror, TAIL = 37.5 x ISW |
| hs_bias | VPD follower, VTERM, VBN with a beta helper, VKA, and the two strings for VX3 and VX2. Every buffer is an open-loop follower. |

## Levels

The dividers set each cascode base to B3 = k3 OUT + (1 - k3) VX3 and B2 = k2 OUT + (1 - k2) VX2.
VX3 and VX2 come from two strings between VCC and a replica of Vt plus 3 Vbe and 1.5 Vbe, so
the off-state stack splits OUT_off - Vt into three equal parts at every supply and temperature.
The ratios sit below 2/3 and 1/3 because a cascode's Vbe is 0.14 to 0.18 V higher at 37.5 mA
than at the 1 mA keep-alive current, which would otherwise leave the switching pair short of
on-state headroom.

| node | level at tt | set by |
|---|---|---|
| TAIL (Vt) | 0.57 V at 4.3 V, 0.62 V at 4.5 V, 0.66 V at 4.7 V, falling by 0.1 to 0.4 mV/K | VPD less two Vbe |
| VPD | 2.42 V at 4.5 V | three diodes and a resistor fed from IREF and VCC, buffered by a follower |
| VTERM | VPD - 0.4 V | resistive divider from VPD |
| VX3, VX2 | 3.31 V and 2.14 V at 4.5 V | the two strings |
| OUTP, OUTN | VCC - 0.16 V off, 1.77 V lower on | 50 ohm loads, tail, keep-alive and divider currents |

TAIL and VPD are medians over the `eye` bench at tt, at its own 4.5 V and with `--at vdd=4.3,4.7`.
VX3 and VX2 come from an operating point of the whole driver at zero input.

## Pins of hs_driver

| pin | type | value | notes |
|---|---|---|---|
| VCC | supply | 4.3 to 4.7 V, 4.5 V nominal | the only supply |
| GND | supply | 0 V | substrate |
| INP, INN | input | 500 mVpp differential | 50 ohm per side to VTERM on chip (about 2.0 V). Must be AC coupled with at least 1 nF per side, because the input common mode is set on chip. A DC-coupled CML source saturates the pre-driver. |
| OUTP, OUTN | output | 3.5 Vpp differential (typical) | 50 ohm per side to VCC; OUTP follows INP |
| IREF | input | 200 uA, sunk | bias reference, static |
| ISW | input | 1.0 mA, sunk | swing setting, TAIL = 37.5 x ISW, static |

With 1 nF per side the coupling time constant is 100 ns. A run of 31 identical bits
(2.2 ns) then droops by about 2 %.

## Results

Every figure below is from the schematic, with estimated wire loads, made by one
`signoff run signoff/hamstack.toml` of commit d509af0 (its `spec/table.md`). The worst
figure of each row is given with the corner where it occurred. A row marked "at 4.7 V"
reruns every corner at that supply, and the mismatch row takes 10 seeded samples at tt.
The model's rows wait for the model, which is not built yet. The last five rows are the
project's own, from the design review (`doc/design_review.rst`).

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| differential eye height, PRBS7 at 14 Gb/s | at least 2.8 V | 3.1052 V | fast_cold | met on the schematic |
| differential eye height, PRBS7 at 14 Gb/s, 10 seeded mismatch samples, no trim | at least 2.8 V | 3.3415 V | tt sample 6 | met on the schematic |
| peak collector-emitter voltage of any npn13G2 in the driver, at 4.7 V | at most 1.5 V | 1.4058 V | slow_hot vdd=4.7 | met on the schematic |
| spread of peak Vce across the three stacked devices | at most 0.25 V | 0.093531 V | slow_hot | met on the schematic |
| small-signal -3 dB bandwidth, differential | at least 9 GHz | 9.9829 GHz | slow_hot | met on the schematic |
| step overshoot as a share of the swing | at most 10 % | 0.35471 % | slow_cold | met on the schematic |
| supply power while transmitting PRBS7 | at most 600 mW | 343.48 mW | tt | met on the schematic |
| bit errors of PRBS7 at 14 Gb/s, sampled at the eye centre | at most 0 | 0 | tt | met on the schematic |
| peak-to-peak ringing from 0.3 ns to 1.5 ns after a step, as a share of the swing | at most 2 % | 0.25892 % | slow_cold | met on the schematic |
| eye height of the model against the transistors | at most 10 % | not measured | - | not measured |
| differential eye height at typical | at least 3.2 V | 3.3535 V | tt | met on the schematic (stretch) |
| deterministic jitter of PRBS15 at 14 Gb/s, from the model | at most 0.12 UI | not measured | - | not measured (stretch) |
| differential offset of the input levels at the pins, which a frozen bit level would show | at least -25, at most 25 mV | 0.0028724 mV | tt | met on the schematic |
| least on-state Vce of the switching pair | at least 0.5 V | 0.52453 V | slow_hot | met on the schematic |
| least TAIL voltage over the settled patterns, at the data crossings | at least 0.43 V | 0.44466 V | slow_hot | met on the schematic |
| tail current change from TAIL = 0.55 V over 0.40 to 1.0 V | at most 2 % | 1.5154 % | slow_hot | met on the schematic |
| worst settling of the bias followers and the beta helper to 1 mV after a load step | at most 5 ns | 2.295 ns | slow_cold | met on the schematic |

![Eye at tt](doc/eye_tt.png)

The eye above is the tt run of the same sign-off, drawn by `python3 -m hamstack.plot build/signoff/hamstack/spec/eye/tt doc/eye_tt.png`.

## Running it

`make` netlists the five leaf schematics with xschem and writes the PRBS7 and step stimuli.
The driver runs at typical with

    make && signoff sim signoff/hamstack.toml eye --corner tt

and the tests of the measurement code run with

    make test

`make signoff` runs the whole sign-off, every bench at every corner, and prints the open items
of `signoff/pending`. The project needs the `signoff` command of this machine to judge its
benches, and only a run whose last line is SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict
means that every failing item is listed in `signoff/pending`.

The leaf cells are xschem schematics in `cells/`, and `cells/hs_driver.spice` wires them with
estimated wire loads. The benches in `benches/` are plain ngspice decks. Their post scripts run
the Python package `hamstack` on the waveforms that each deck writes. The block testbenches used
while designing are in `benches/blocks/` (`make block BENCH=benches/blocks/NAME.sp CORNER=tt`, with
CORNER one of tt, ss and ff).
Design failures met so far are noted in `doc/failures.md`, and the design review in
`doc/design_review.rst`.

Python needs numpy, scipy, matplotlib and pytest. `.ci/run` installs them.
