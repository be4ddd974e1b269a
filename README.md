# hamstack

hamstack is a 14 Gb/s differential driver for a silicon ring modulator, built on IHP SG13G2.
It takes 500 mVpp differential CML data from a 50 ohm source per side and drives each output
into an on-chip 50 ohm back-termination, a pad and the modulator (100 fF in series with 50 ohm).
The output stage is a triple-stacked CML cascode. Two cascode npn13G2 sit above each side of
the switching pair, and compensated dividers drive their bases with a share of the output swing,
so each device carries about a third of the 3.5 Vpp differential swing and none sees more than
1.5 V from collector to emitter.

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
| hs_outstage | switching pair and two cascodes a side (each 2 x Nx=10), dividers with k3 = 0.575 and k2 = 0.24, 1 mA HV NMOS keep-alive sinks, 4 x 200 ohm rppd loads |
| hs_tail | LV NMOS cascode mirror, TAIL = 37.5 x ISW |
| hs_bias | VPD follower, VTERM, VBN with a beta helper, VKA, and the two strings for VX3 and VX2; every buffer is an open-loop follower |

## Pins of hs_driver

| pin | type | value | notes |
|---|---|---|---|
| VCC | supply | 4.3 to 4.7 V, 4.5 V nominal | the only supply |
| GND | supply | 0 V | substrate |
| INP, INN | input | 500 mVpp differential | 50 ohm per side to VTERM on chip (about 1.93 V). Must be AC coupled with at least 1 nF per side, because the input common mode is set on chip. A DC-coupled CML source saturates the pre-driver. |
| OUTP, OUTN | output | 3.5 Vpp differential (typical) | 50 ohm per side to VCC; OUTP follows INP |
| IREF | input | 200 uA, sunk | bias reference, static |
| ISW | input | 1.0 mA, sunk | swing setting, TAIL = 37.5 x ISW, static |

With 1 nF per side the coupling time constant is 100 ns. A run of 31 identical bits
(2.2 ns) then droops by about 2 %.

## Results

RESULTS_TABLE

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
while designing are in `benches/blocks/` (`make block BENCH=benches/blocks/NAME.sp`).
Design failures met so far are noted in `doc/failures.md`, and the design review in
`doc/design_review.rst`.

Python needs numpy, scipy, matplotlib and pytest. `.ci/run` installs them.
