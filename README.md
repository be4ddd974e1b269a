# hamstack

hamstack is a 14 Gb/s differential driver for a silicon ring modulator, built on IHP SG13G2.
It takes 500 mVpp differential CML data from a 50 ohm source per side and drives each output
into an on-chip 50 ohm back-termination, a pad and the modulator (100 fF in series with 50 ohm).
The output stage is a triple-stacked CML cascode. Two cascode npn13G2 sit above each side of
the switching pair, and compensated dividers drive their bases with a share of the output swing,
so each device carries about a third of the 1.8 V single-ended swing (3.6 Vpp differential at
the default setting) and none sees more than 1.5 V from collector to emitter. Two static pins
step the swing down from 3.6 V to 2.7 V in four even settings.

The datasheet, `doc/datasheet.md`, gives every row at every corner, the levels, the swing
settings, the pre-driver, the power-up ramp, the eye budget, the random-jitter estimate and the
main curves. `make datasheet` writes it from the last sign-off run.

## Block diagram

```
                 IREF                                   SW1, SW0 (tied to VCC or open)
                  |                                        |
            +-----v-----+   VX3, VX2, VKA             +----v----+
            |  hs_bias  |-----------------------+     | hs_tail |<--- VBN
            +-----+-----+                       |     +----+----+
   VPD, VTERM, VBN, VBP                         |          | TAIL, 38.7 mA (default, tt)
                  |                             v          v
 INP, INN  +------v-----+ PDP, PDN +-------------+ SWP, SWN +-------------+  OUTP, OUTN
 --------->| hs_predrv  |--------->| hs_lvlshift |--------->| hs_outstage |------------->
           +------------+          +-------------+          +-------------+
   50 ohm to VTERM, AC coupled   emitter followers   pair, 2 cascodes a side, dividers,
                                                     keep-alive sinks, 50 ohm loads to VCC
```

| block | contents |
|---|---|
| hs_predrv | 50 ohm input terminations, degenerated npn pair with 0.7 pF across the degeneration, 41.7 ohm loads, a tail of Nx=6 biased from VBP |
| hs_lvlshift | two npn followers (Nx=8) with 8 mA degenerated sinks |
| hs_outstage | switching pair and two cascodes a side (each 2 x Nx=10), dividers with k3 = 0.53 and k2 = 0.21, 1 mA HV NMOS keep-alive sinks, 4 x 200 ohm rppd loads a side (13.9 um wide) |
| hs_tail | the swing reference: an error amplifier that forces a fixed share of VCC across 12 load segments, an HV PMOS mirror and the LV NMOS cascode mirror (37.5:1) into TAIL. A pin tied to VCC injects a current into the reference, so the tail carries less. |
| hs_bias | VPD follower, VTERM, VBN with a beta helper, VKA, the two strings for VX3 and VX2, and VBP, the pre-driver's tail reference: a replica whose collector an error amplifier holds at VCC/3 across rppd of the loads' kind |

Both swings are ratios of like resistors times VCC. The output tail follows 1/R' of the loads
through the swing reference, and the pre-driver's tail follows 1/R of its loads through VBP, so
neither swing moves with the rppd corner or temperature, and each follows VCC by its own ratio.
The pre-driver's nominal is 500 mVpp at 4.3 V (523 mVpp at 4.5 V; 535.0 mVpp at tt in the run below).

Every leaf is drawn by one Magic script in `layout/` and simulated from its extraction.
`cells/hs_driver.spice` wires the blocks with estimates of the routes between them: their
capacitance, and the resistance of each route that carries current (VPD, TAIL, VBN, VBP and each
block's GND return), each with its metal, width and length, so that every bench sees the drops
that a capacitance-only extraction cannot.

| block | area (um2) | wiring capacitance as simulated (fF) |
|---|---|---|
| hs_predrv | 1590 | 96 |
| hs_lvlshift | 929 | 59 |
| hs_outstage | 7090 | 363 |
| hs_tail | 31425 | 3195 |
| hs_bias | 122664 | 2126 |

The figures are those of each block's own configuration in the run named under Results. The
capacitance is that of the netlist that the benches simulate: Magic's extraction with each
floating net folded onto its neighbours (`layout/reduce.py`). On the signal nets between the
blocks, which set the bandwidth, the simulated netlists carry 6.6 fF on each of PDP and PDN in
hs_predrv and 3.2 fF in hs_lvlshift, and 9.5 fF on each of SWP and SWN in hs_lvlshift and 9.2 fF
in hs_outstage, each the total of its capacitors to every other net. hs_bias is a first cut:
its devices stand in rows with routing channels between them and its decoupling capacitors in
rows of their own, which leaves much of its area empty.

## Pins of hs_driver

| pin | type | value | notes |
|---|---|---|---|
| VCC | supply | 4.3 to 4.7 V, 4.5 V nominal | the only supply |
| GND | supply | 0 V | substrate |
| INP, INN | input | 500 mVpp differential | 50 ohm per side to VTERM on chip (about 2.0 V). Must be AC coupled with at least 10 nF per side, because the input common mode is set on chip; that is the coupling that every figure was taken at but the power-up ramp's, which holds the pins at VTERM. A DC-coupled CML source saturates the pre-driver. |
| OUTP, OUTN | output | 3.6 Vpp differential ideal at the default setting, 4.5 V | 50 ohm per side to VCC; OUTP follows INP |
| IREF | input | 200 uA, sunk | bias reference, static |
| SW1 | input | tied to VCC or open | swing setting, static; tied, two steps down; open, it rests near 0.55 x VCC and carries no current |
| SW0 | input | tied to VCC or open | swing setting, static; tied, one step down; both open give the default, the largest setting |

No pin drives a MOS gate. With 10 nF per side the coupling time constant is 1 us, so a run of
15 identical bits (1.1 ns) droops by about 0.1 %. No figure of this project was taken below
10 nF (design review R4-2).

## Swing settings

| SW1 | SW0 | setting | ideal swing at 4.5 V | supply power at tt |
|---|---|---|---|---|
| open | open | 3 (default, largest) | 3.60 V | 363.0 mW |
| open | tied to VCC | 2 | 3.30 V | 348.3 mW |
| tied to VCC | open | 1 | 3.00 V | 333.6 mW |
| tied to VCC | tied to VCC | 0 (smallest) | 2.70 V | 318.8 mW |

The ideal swing is 2 x TAIL x R', and each setting's nominal follows VCC by its own ratio. A
pin tied to VCC injects (VCC - VREF) over its own rppd into the swing reference, one twelfth of
the reference current for SW0 and one sixth for SW1, so the steps are equal at every corner.
Each setting is centred on its nominal at tt: the static swing there is 2.705, 3.007, 3.307 and
3.607 V, and it lies within 1.4 % of its nominal at every locked corner. The power is the `swing`
bench's mean of the two bit levels at tt, from the run named under Results.

## Results

Every figure in the first table is from one `signoff run signoff/hamstack.toml` of commit
070a362, at the five corners tt, slow_cold, slow_hot, fast_hot and fast_cold, with every leaf
simulated from its extracted layout and the routes between the blocks estimated. That run's
verdict was SIGNOFF OPEN: every row held except the two power-up rows listed in
`signoff/pending`. The worst figure of each row is given with its corner. A row marked "at
4.7 V" reruns every corner at that supply. Every row is at the default setting, the largest,
unless it names another. The datasheet gives every row of the run at every corner.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| differential eye height, PRBS7 at 14 Gb/s | at least 2.8 V | 3.096 V | slow_hot | met |
| the same, 10 seeded mismatch samples, no trim | at least 2.8 V | 3.401 V | tt sample 7 | met |
| peak Vce of any npn13G2, at 4.7 V | at most 1.5 V | 1.405 V | slow_cold | met |
| spread of peak Vce across the three stacked devices | at most 0.25 V | 0.136 V | slow_cold | met |
| small-signal -3 dB bandwidth | at least 9 GHz | 10.21 GHz | slow_hot | met |
| the same, all five leaves drawn (project row) | at least 9.5 GHz | 10.21 GHz | slow_hot | met |
| step overshoot | at most 10 % | 0.34 % | fast_cold | met |
| supply power, PRBS7 | at most 600 mW | 363.4 mW | tt | met |
| deterministic jitter, PRBS15, model (stretch) | at most 0.12 UI | 0.018 UI | fast_cold | met |
| eye height at tt (stretch) | at least 3.2 V | 3.429 V | tt | met |
| model eye against the transistors | at most 10 % | 0.78 % | tt | met |
| TAIL at the data crossings | at least 0.43 V | 0.523 V | slow_hot | met |
| static swing of the four settings against their nominals | at most 5 % | 1.32 % | slow_hot | met |
| largest step between settings over the least | at most 1.5 | 1.013 | slow_hot | met |
| pre-driver's static swing against its nominal, every setting | at most 5 % | 3.20 % | slow_cold | met |
| QT, the swing reference's npn tail, least Vce, 4.3 to 4.7 V | at least 0.5 V | 0.752 V | slow_hot, 4.3 V | met |
| the reference's MOS, least Vds beyond Vdsat, 4.3 to 4.7 V | at least 0.1 V | 0.386 V | slow_hot, 4.3 V | met |
| eye at the smallest setting against its ideal swing | at least 85 % | 91.7 % | slow_hot | met |
| peak Vce at the smallest setting, at 4.7 V | at most 1.5 V | 1.400 V | slow_cold | met |
| peak Vce of any npn13G2 over a 100 ns supply ramp to 4.7 V | at most 1.5 V | 4.701 V (QB) | every corner | open, pending |
| MOS voltage against its rating over the ramp | at most 100 % | 116.5 % (MA1) | fast_hot | open, pending |
| tail settled to 1 % after the ramp | at most 1000 ns | 59.1 ns | slow_cold | met |

With the pins held at VTERM the two open rows are one fault: the VBP loop that sets the
pre-driver's tail starts about 50 ns after the supply ramp, so its replica QB sits at the full
supply until then (`doc/failures.md`). Until then QBF, the loop's follower, and the pre-driver's
tail Q3, which has no base drive, are over the row too, as the failure note gives. With
AC-coupled pins and a source common mode away from VTERM, the pre-driver's input pair also fails
the row until the couplers charge.

Each drawn leaf has its own configuration of kind analog, with DRC, LVS, extraction and one
locked row on that block alone, run by the same CI run as the table (commit 070a362):

| configuration | row | limit | worst figure | verdict |
|---|---|---|---|---|
| `signoff/hs_predrv.toml` | bandwidth, pre-driver extracted | at least 9 GHz | 11.43 GHz, slow_hot | PASS |
| `signoff/hs_lvlshift.toml` | bandwidth, level shifter extracted | at least 9 GHz | 11.45 GHz, slow_hot | PASS |
| `signoff/hs_outstage.toml` | peak Vce of the six stacked devices at 4.7 V | at most 1.5 V | 1.407 V, slow_cold | PASS |
| `signoff/hs_tail.toml` | eye height, tail extracted | at least 2.8 V | 3.165 V, slow_hot | PASS |
| `signoff/hs_bias.toml` | peak Vce of any npn13G2 at 4.7 V, bias cell extracted | at most 1.5 V | 1.401 V, slow_cold | PASS |

The block rows run the whole driver with that block from its extraction and the other four
leaves as schematics, since a configuration supplies only its own cell.

Every planted fault is caught in the runs above. Each circuit fault is one patch to both the
schematic and the block's Magic script, so that LVS matches and the extraction carries it.

| fault | slip | caught by |
|---|---|---|
| `follower_nx_default` | the level shifter's followers left at the symbol's default Nx=1, in schematic and layout | bandwidth, 6.38 GHz at slow_hot |
| `tail_reference_wide_eye` | the tail mirror's reference device pasted from its cascode at 160 um, in schematic and layout | eye height, 1.669 V at slow_hot |
| `tail_reference_wide_model` | the same slip, judged by the model's own row | the model's eye, 1.678 V at slow_hot |
| `reference_rsil` | the twelve segments of R_ref drawn as rsil, sized to 200 ohm each at tt, in schematic and layout | swing accuracy, 30.2 % at fast_cold |
| `collector_long_route` | the pre-driver's PDN strap drawn the long way round the block on Metal1 (layout only; LVS still matches) | bandwidth, 7.56 GHz at slow_hot |
| `load_head_open` | the Via2 row at the output head of one load segment a side left out | LVS |

### Crossings

The specification's ranges allow ten corners that no locked corner covers: slow and cold at
4.7 V, fast and hot at 4.7 V, and slow transistors with bcs passives or fast transistors with
wcs passives, each at -20 C and 85 C and at 4.3 V and 4.7 V. `crossings/crossings.toml`
includes `signoff/hamstack.toml` and adds them, so `make crossings` runs every row at fifteen
corners and records the table in `doc/crossings.md`, failures too. CI does not run it. The
record is of commit c376c54, with every leaf extracted, and was not rerun on the tree of the
run above, whose hs_tail has two more substrate ties. Every row
held at all fifteen corners except the two power-up rows, which fail at every corner for the
fault above. The tightest other figures are TAIL at the data crossings (0.437 V against
0.43 V) and the swing accuracy (2.37 % against 5 %), both at slow_bcs_hot_4v3, the pre-driver's
swing (3.73 % against 5 %) and the stack's on-state Vce (0.521 V against 0.5 V), both at
fast_wcs_cold_4v3, and the peak Vce at 4.7 V (1.412 V at slow_bcs_cold_4v3).

## Running it

`make` netlists the five leaf schematics with xschem, draws the five leaves with Magic, stops
if any point of a leaf's N+ Activ in PWell lies over 20 um from a substrate tie
(`layout/latchup.py`: the kit's DRC deck, which signoff runs, tests LU.b only shape by
shape), takes Magic's extraction of each through `signoff extract` and reduces it with
`layout/reduce.py` (the MOS fingers merged, floating nets folded onto their neighbours), and
writes the stimuli. The driver runs at typical with

    make && signoff sim signoff/hamstack.toml eye --corner tt

and the tests of the measurement code run with

    make test

`make signoff` runs every configuration in `signoff/`: `signoff/hamstack.toml` (the whole
driver, every bench at every corner, and the planted faults) and one for each drawn leaf (its
DRC, LVS, extraction and locked row), and prints `signoff/pending`. `.ci/run` installs what it
needs, runs `make test` and the same sign-off, and fails unless every verdict is PASS or OPEN.
The project needs the `signoff` command of this machine to judge its benches and to extract its
layouts, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`. `make crossings` runs every row at the
crossings of the specification's ranges and records them in `doc/crossings.md`; `make
datasheet` writes `doc/datasheet.md` from the last sign-off run, and fails unless every input of
that run still has the hash that the run recorded.

The leaf cells are xschem schematics in `cells/`, and `cells/hs_driver.spice` wires them. The
benches in `benches/` are plain ngspice decks whose post scripts run the Python package
`hamstack` on the waveforms that each deck writes. The block testbenches used while designing
are in `benches/blocks/` (`make block BENCH=benches/blocks/NAME.sp CORNER=tt`, with CORNER one
of tt, ss and ff). Design failures are noted in `doc/failures.md`, and the design review in
`doc/design_review.rst`.

Python needs numpy, scipy, matplotlib and pytest, which `.ci/run` installs. The layout needs
Magic, netgen, KLayout and `$PYTHON_EXE` with the klayout module, which CI checks for.
