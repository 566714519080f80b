# ligasdm

ligasdm is an asynchronous sigma-delta modulator (ASDM), hard IP for a wearable biopotential SoC on IHP SG13G2. It turns a differential input of up to ±75 mV, at 0.2 V common mode, into a 1.2 V pulse train near 80 kHz whose duty cycle is (1 + u)/2, with u proportional to the input. A decimator in the 1.2 V core (not built yet) counts the high time of that train. The analog part runs from 0.36 to 0.44 V and takes a 5 nA bias current from a pin.

It carries the published 0.25 V modulator of *Asynchronous sigma-delta modulator for biomedical applications in a 130 nm digital CMOS process* (doctoral thesis, in Portuguese; title in translation) to SG13G2. The integrator is a bulk-driven OTA working open loop into a capacitor array. A chain of inverters senses the array and switches the bottom plate of C3, which gives the hysteresis H = C3·VDDA/(C1+C2+C3) without a comparator.

```
 inp ──┐                      ┌── C1 ── vdda
       ├── ota ── P ──────────┼── C2 ── vss                      caparray
 inn ──┘          │           └── C3 ── K
                  ├── INV1 (trip stages, K driver) ── K ── INV2 ── y, yb
                  ├── source 2 IREF, switched by y                  oscillator
                  └── sink IREF, always on
 iref ── biasmirror ── vbp, vbn ── ota tail, source, sink, INV1 pull-ups, level-shifter holders
 y, yb ── levelshifter (1.2 V) ── dout
```

## Blocks

Each block is one hand-written SPICE subcircuit in `ip/`, on sg13_lv devices and cap_cmim, with the reason for each size beside the device. Devices stay inside the models' range (L of 0.13 to 10 µm, at most 10 µm a finger); longer devices are series stacks. The core (oscillator and capacitor array) is drawn by `layout/core.py`, and every row simulates its extracted netlist inside the modulator.

| Block | File | Ports | Function |
|---|---|---|---|
| `ota` | `ip/ota.spice` | inp inn out vbp vdda vss | bulk-driven symmetrical OTA, tail 4.75 IREF, a replica loop that biases the pair gates, output copies at half the mirror current through matched chains, start-up kick |
| `caparray` | `ip/caparray.spice` | p k vdda vss | C3 of one 4.2 µm MIM unit (about 25 fF), C1 = C2 of eight 4.7 µm units each |
| `oscillator` | `ip/oscillator.spice` | p k y yb vbp vbn vdda vss | INV1 (two IREF-referenced trip stages and a K driver), INV2, a 2 IREF source switched in its source leg (`isource`), an IREF sink (`isink`) |
| `core` | `ip/core.spice` | p y yb vbp vbn vdda vss | oscillator and caparray; drawn in `layout/core.py` |
| `biasmirror` | `ip/biasmirror.spice` | iref vbp vbn vdda vss | pMOS diode on the pin, a 2 IREF vbn branch, dummy switches that match the source's switch, start-up kick |
| `levelshifter` | `ip/levelshifter.spice` | y yb dout vbn vddd vss | Wilson-mirror level shifter to 1.2 V with a cross-driven input pair and vbn-limited holders |
| `asdm` | `ip/asdm.spice` | inp inn iref dout vdda vddd vss | top level, with estimated wire loads on the routes between blocks |

## Ports of `asdm`

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.2 V common mode | differential input, ±75 mV full scale |
| iref | input | analog | bias current, 5 nA nominal, sunk from the pin |
| dout | output | vddd | modulator output |
| vdda | supply | 0.36 to 0.44 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply, level shifter only |
| vss | ground | | ground and substrate |

## Results

The row figures below come from the runs named under the table, with the kit's models at the three locked corners: tt (0.40 V, 27 C, vddd 1.20 V), slow (ss, 0.36 V, 0 C, worst-case passives, vddd 1.08 V) and fast (ff, 0.44 V, 70 C, best-case passives, vddd 1.32 V). The core is the extracted layout inside the modulator; the OTA, bias mirror and level shifter are schematics with estimated wire loads. The offset row is a schematic mismatch run at tt, with the core extracted.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| power, total, nW | at most 60 | 49.0 | | | met |
| power, stretch, nW | at most 30 | 49.0 | | | missed (stretch) |
| f0, kHz | 60 to 120 | 82.3 | 68.0 | 95.2 | met |
| depth at +75 mV | 0.35 to 0.65 | 0.527 | 0.542 | 0.448 | met |
| depth at -75 mV | 0.35 to 0.65 | 0.514 | 0.564 | 0.405 | met |
| supply shift, mV | at most 5 | 0.26 | 2.75 | 0.62 | met |
| offset sigma, mV | at most 5 | 2.1 from the first 6 of 30 samples | | | not yet judged on 30 samples |
| start-up, us | at most 200 | 207 | 215 | 205 | open |
| sine SNDR at 50 mVpp and 1 kHz, dB | at least 50 | 36.1 | 51.1 | 31.9 | missed at tt and fast |
| sine SNDR at 50 mVpp and 2 kHz, as the bench now runs, dB | at least 50 | 45.0 | | | missed at tt |
| core f0 alone (`signoff/core.toml`), kHz | 60 to 120 | 82.8 | 69.7 | 92.7 | met |

The vdda and vddd shares of the power at tt are 45.7 nW and 3.3 nW; the OTA takes 26.6 nW of it (`ota_op`). At zero input u is 0.009, -0.016 and 0.020 at tt, slow and fast, and the duty moved by at most 0.0033 between the halves of any dc window. The supply bench's gain is 3.61, 3.92 and 2.97 per volt of input at tt, slow and fast.

The start-up row misses by 5 to 15 us, because the duty settles with the OTA's mirror nodes (doc/failures.md). The sine row misses at tt for two reasons that the per-period duties show: the duty still drifts by about 0.005 over the decoded cycle, as the OTA's pair-gate loop settles, and the OTA's slow mirror poles give -40 dBc of second harmonic at 1 kHz at tt, -35 dBc at fast and -58 dBc at slow. Fitted with a straight line beside the sine, the tt record gives -44 dBc of second harmonic and about 44 dB. The first cut met this row at tt with 59.7 dB; the noise-sized OTA lost it. At 2 kHz, with a cycle half as long, tt gives 45.0 dB with -59 dBc of second and -48 dBc of third harmonic (`signoff sim signoff/ligasdm.toml sine --corner tt` of commit b9755ac); slow and fast were not run at 2 kHz. The SNDR rows of the specification are for 10 Hz in the model, which is not built yet.

Where a figure above comes from: power, f0 and depth at every corner and supply at tt and fast from `signoff run signoff/ligasdm.toml` of commit b8c9971, stopped after those benches, when the dc windows were 120 us long and started 150 us after each step; supply at slow, start-up and the sine at 1 kHz from `signoff sim signoff/ligasdm.toml BENCH --corner CORNER` of the same design; offset from the first six samples of that stopped run, whose gain window then started 100 us after its step; core f0 from `signoff run signoff/core.toml`. The last commit shortens the dc, offset and sine benches for CI time (see Benches), so its CI run gives slightly different figures for those rows.

### Noise

ngspice's devices are silent in transient, so the rows above say nothing about noise. The in-band noise is an estimate from `.noise`, input-referred in 0.5 to 30 Hz, for the OTA and for the current path (the switched source, the sink and the vbn branch, whose flicker moves the duty as i_sink/i_source and reaches the input through the OTA's gm at the same corner). Schematic, from `signoff sim signoff/ligasdm.toml BENCH --corner CORNER`:

| Estimate, uV rms | slow | tt | fast | Bench |
|---|---|---|---|---|
| OTA | 26.0 | 25.9 | 29.5 | `ota_noise` |
| current path | 19.6 | 18.6 | 19.8 | `ipath_noise` |
| both | 32.6 | 31.9 | 35.5 | root sum of squares |

Over the 24 crossings of `make crossings` the OTA gives 24.4 to 29.9 uV and the current path 17.7 to 20.3 uV. Against 17.7 mV rms of a 50 mVpp sine, 36 uV alone would leave 54 dB; the decimator's counting residual comes on top, and the model that combines them is not built yet.

### Blocks

Schematic unless stated, from `signoff sim signoff/ligasdm.toml BENCH --corner CORNER`; the core figures are from `signoff run signoff/core.toml` and `signoff sim signoff/core.toml core_delay` on the extracted layout.

| Figure | slow | tt | fast | Bench |
|---|---|---|---|---|
| core f0 alone, kHz (extracted) | 69.7 | 82.8 | 92.7 | `core_delay` |
| INV1 trip point, mV (extracted) | 232 | 174 | 122 | `core_delay` |
| tau1 rise / fall, us (extracted) | 1.19 / 2.95 | 1.59 / 2.40 | 1.47 / 2.14 | `core_delay` |
| tau2, ns (extracted) | 328 | 35 | 15 | `core_delay` |
| OTA u at +75 / -75 mV, io over 5 nA | 0.571 / 0.564 | 0.570 / 0.556 | 0.515 / 0.485 | `ota_gm` |
| OTA io at zero input, nA | 0.015 | 0.035 | 0.074 | `ota_gm` |
| OTA output conductance, nS | 1.0 | 0.9 | 8.8 | `ota_gm` |
| OTA power, nW | 23.8 | 26.6 | 33.6 | `ota_op` |
| OTA \|io\| under IREF/2 / within 0.1 nA, us | 108 / 216 | 103 / 212 | 108 / 223 | `ota_op` |
| source / sink current, nA | 10.05 / 5.02 | 10.30 / 5.13 | 10.78 / 5.35 | `ipath_noise` |
| level shifter skew, ns | 4.5 | 4.4 | 2.8 | `levelshifter` |
| level shifter static current high / low, nA | 0.06 / 0.09 | 0.08 / 0.11 | 0.36 / 0.37 | `levelshifter` |
| level shifter energy per edge (mean), fJ | 13.6 | 18.9 | 25.4 | `levelshifter` |

The drawn core is 182 by 124 um (22 592 um2, from `signoff run signoff/core.toml`), with C3 at the centre of a 5 by 5 common-centroid array of MIM units inside a ring of dummies, and the switched source, its dummy and the sink side by side in one orientation. `doc/core_layout.png` shows it (made by `python3 layout/plot.py`).

![core layout](doc/core_layout.png)

### Crossings

`make crossings` runs the block benches at 24 crossings of process (ss, ff, sf, fs), supply (0.36, 0.44 V), temperature (0, 70 C) and passives (worst and best case), with the core extracted. The last run took 16 minutes on 6 parallel jobs.

| Crossing | core f0, kHz | INV1 trip, mV | OTA u at +75 / -75 mV | OTA io at zero input, nA | OTA noise, uV | current path noise, uV | level shifter skew, ns | static current high / low, nA | energy per edge, fJ |
|---|---|---|---|---|---|---|---|---|---|
| ss, 0.36 V, 0 C, best-case passives | 76.0 | 233 | 0.571 / 0.564 | 0.015 | 26.0 | 19.6 | 0.4 | 0.06 / 0.09 | 12.5 |
| ss, 0.36 V, 0 C, worst-case passives | 69.7 | 232 | 0.571 / 0.564 | 0.015 | 26.0 | 19.6 | 4.5 | 0.06 / 0.09 | 13.6 |
| ss, 0.36 V, 70 C, best-case passives | 90.7 | 173 | 0.505 / 0.502 | 0.006 | 28.1 | 20.3 | 10.7 | 0.07 / 0.11 | 13.6 |
| ss, 0.36 V, 70 C, worst-case passives | 82.1 | 173 | 0.505 / 0.502 | 0.006 | 28.1 | 20.3 | 11.4 | 0.07 / 0.11 | 14.7 |
| ss, 0.44 V, 0 C, best-case passives | 79.5 | 230 | 0.596 / 0.588 | 0.019 | 25.6 | 18.7 | 10.1 | 0.06 / 0.09 | 20.4 |
| ss, 0.44 V, 0 C, worst-case passives | 71.6 | 230 | 0.596 / 0.588 | 0.019 | 25.6 | 18.7 | 11.0 | 0.06 / 0.09 | 22.1 |
| ss, 0.44 V, 70 C, best-case passives | 81.2 | 174 | 0.527 / 0.523 | 0.008 | 27.7 | 19.7 | 5.1 | 0.08 / 0.11 | 21.9 |
| ss, 0.44 V, 70 C, worst-case passives | 73.0 | 173 | 0.527 / 0.523 | 0.008 | 27.7 | 19.7 | 5.3 | 0.08 / 0.11 | 23.6 |
| ff, 0.36 V, 0 C, best-case passives | 96.1 | 162 | 0.599 / 0.563 | 0.091 | 24.6 | 17.9 | 3.4 | 0.09 / 0.12 | 15.5 |
| ff, 0.36 V, 0 C, worst-case passives | 86.5 | 162 | 0.599 / 0.563 | 0.091 | 24.6 | 17.9 | 3.6 | 0.09 / 0.12 | 16.6 |
| ff, 0.36 V, 70 C, best-case passives | 105.6 | 120 | 0.499 / 0.469 | 0.074 | 29.9 | 20.1 | 3.4 | 0.24 / 0.28 | 16.7 |
| ff, 0.36 V, 70 C, worst-case passives | 95.5 | 119 | 0.499 / 0.469 | 0.074 | 29.9 | 20.1 | 3.5 | 0.24 / 0.28 | 17.8 |
| ff, 0.44 V, 0 C, best-case passives | 86.0 | 163 | 0.617 / 0.581 | 0.090 | 24.4 | 17.7 | 2.5 | 0.16 / 0.15 | 24.3 |
| ff, 0.44 V, 0 C, worst-case passives | 77.2 | 163 | 0.617 / 0.581 | 0.090 | 24.4 | 17.7 | 2.6 | 0.16 / 0.15 | 26.0 |
| ff, 0.44 V, 70 C, best-case passives | 92.7 | 122 | 0.515 / 0.485 | 0.074 | 29.5 | 19.8 | 2.8 | 0.36 / 0.37 | 25.4 |
| ff, 0.44 V, 70 C, worst-case passives | 83.4 | 122 | 0.515 / 0.485 | 0.074 | 29.5 | 19.8 | 2.9 | 0.36 / 0.37 | 27.1 |
| sf, 0.36 V, 0 C | 88.0 | 214 | 0.574 / 0.563 | 0.026 | 25.4 | 18.6 | 9.0 | 0.07 / 0.10 | 15.2 |
| sf, 0.36 V, 70 C | 91.9 | 159 | 0.505 / 0.500 | 0.011 | 28.1 | 19.9 | 6.6 | 0.07 / 0.16 | 16.4 |
| sf, 0.44 V, 0 C | 78.7 | 214 | 0.590 / 0.580 | 0.026 | 25.2 | 18.4 | 4.4 | 0.09 / 0.12 | 24.0 |
| sf, 0.44 V, 70 C | 80.1 | 159 | 0.525 / 0.520 | 0.011 | 27.7 | 19.4 | 4.2 | 0.11 / 0.20 | 25.4 |
| fs, 0.36 V, 0 C | 82.7 | 177 | 0.598 / 0.576 | 0.054 | 25.1 | 18.3 | 1.6 | 0.07 / 0.09 | 14.1 |
| fs, 0.36 V, 70 C | 91.8 | 123 | 0.513 / 0.486 | 0.066 | 28.5 | 19.9 | 3.7 | 0.11 / 0.12 | 15.4 |
| fs, 0.44 V, 0 C | 77.4 | 177 | 0.614 / 0.592 | 0.055 | 24.9 | 18.1 | 3.4 | 0.09 / 0.10 | 22.5 |
| fs, 0.44 V, 70 C | 83.2 | 124 | 0.533 / 0.504 | 0.072 | 28.0 | 19.5 | 2.8 | 0.15 / 0.14 | 24.1 |

The extracted core's f0 lies between 69.7 and 105.6 kHz at every crossing, and the level shifter's skew is at most 11.4 ns. The OTA's u at 75 mV, as io over 5 nA, lies between 0.469 and 0.617, and its io at zero input between 0.006 and 0.091 nA. The noise estimates are 24.4 to 29.9 uV for the OTA and 17.7 to 20.3 uV for the current path, at most 36.1 uV together.

The OTA and current-path benches find each corner's trip point on a held oscillator whose P is ramped at 1 mV/us, and hold P's node there; that point lies within 2 mV of the core bench's trip point over the crossings.

## Using the project

Two commands do all the work on a fresh machine with the tools below:

```
make          # runs the whole modulator at typical, bench by bench, and prints its figures
make test     # unit tests, then signoff run on each configuration in signoff/, then signoff/pending
```

The project needs:

- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- Python 3 with NumPy, pytest and gdstk (pytest and gdstk are installed from PyPI by `.ci/run`), and the klayout module, through which `layout/core.py` makes the kit's PCells.

`make layout` draws the core into `build/layout/core.gds`; `make test` does it first. `signoff run signoff/core.toml` checks the drawn core alone: zero DRC errors in the kit's KLayout deck, an LVS match, capacitance extraction, the planted layout fault, and its f0 row.

`make crossings` runs the core, OTA, current-path and level-shifter block benches at 24 corners outside the locked ones (`sizing/crossings.toml`). `python3 sizing/gmid.py` and `python3 sizing/delay.py` print the gm/ID and inverter-delay tables from which the blocks were sized; their output is made at run time and not kept.

## Benches

Row benches drive each input through 100 kΩ with 1 pF, sink iref with a 5 nA source (ramped with the supplies) in parallel with 1 GΩ and 0.2 pF, ramp both supplies in 10 µs, and load dout with the kit's `sg13g2_dfrbp_1` on its own supply and 10 fF of wire (`benches/harness.spice`). Output edges are decoded by `measure/` through `benches/duty_post.py` and `benches/sine_post.py`; a missing edge, file or window fails the run. The duty settles within about 270 us of power-up and with a time constant near 45 us after an input step, so every window is placed after that.

| Bench | What it runs | Figures |
|---|---|---|
| `power` | one modulator at zero input, supply currents over whole periods from 200 to 320 us | total_nw, vdda_nw, vddd_nw |
| `dc` | one modulator at 0, then +75, then -75 mV, each window 100 us long and 130 us after its step | f0_khz, u_pos, u_neg, u_zero, drift |
| `supply` | vdda at 0.36 V, then stepped to 0.44 V at zero input, then a 25 mV input step for the gain | shift_mv, gain_per_v |
| `offset` | zero input, then 25 mV for the gain, 30 fixed-seed mismatch samples | offset_mv |
| `startup` | both supplies ramped from 0 in 10 µs | two_periods_us |
| `sine` | 50 mVpp differential at 2 kHz, one cycle from 350 µs, each period's duty at its mid-time | sndr_db |
| `ota_op`, `ota_gm`, `ota_noise` | OTA operating point and settling, Gm curve, `.noise` in 0.5 to 30 Hz by device group | block figures, not rows |
| `ipath_noise` | source held on and sink, drains at the trip point, `.noise` of the duty current, input-referred through the OTA's gm | block figures, not rows |
| `core_delay` | core with P loaded as by the OTA | trip point, tau1, tau2, H, f0, slopes; row `core_f0` of `signoff/core.toml` |
| `levelshifter`, `levelshifter_stress` | level shifter driven by the oscillator's inverters; the stress bench runs 100 periods | static current, energy per edge, skew |

The offset bench's gain window runs from 40 to 120 µs after its step, where the gain is about 19 % short of its final value, so its offsets and their sigma read about 24 % high. The dc bench's windows start 130 µs after their steps, where u reads about 2 % low. The supply bench takes its gain 150 µs after its step and reads the shift about 4 % high.

Every simulation uses `method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 cshunt=1e-16 trtol=1` (see `doc/failures.md`). The sine bench runs at 2 kHz rather than a lower frequency to keep CI within its time; each cycle still holds about 40 output periods.

Run times on this machine, one ngspice thread a run with eight runs sharing the 8 cores (from the runs named under Results): `power` 6 min, `dc` 14 to 19 min a corner, `supply` about 12 min, `startup` about 6 min, `sine` about 25 min, and each of the 30 `offset` samples about 10 min. The same power bench alone on an idle machine took 1 min for 100 us of simulated time, against about 0.4 min before the noise-sized OTA, the tighter truncation-error control and the extracted core. The offset samples are most of CI's time. `.ci/run` on a clean clone has not yet been timed to its end for this design: the unit tests and `signoff run signoff/core.toml` took about 6 minutes, the first attempt at the whole script was on course for about 100 minutes before the offset, dc and sine benches were shortened, and about an hour is expected now, against an aim of 30 minutes.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the fix and the bench that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
