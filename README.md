# ligasdm

ligasdm is an asynchronous sigma-delta modulator (ASDM), hard IP for a wearable biopotential SoC on IHP SG13G2. It turns a differential input of up to ±75 mV, at 0.2 V common mode, into a 1.2 V pulse train near 90 kHz whose duty cycle is (1 + u)/2, with u proportional to the input. A decimator in the 1.2 V core (not built yet) counts the high time of that train. The analog part runs from 0.36 to 0.44 V and takes a 5 nA bias current from a pin.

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

All figures below come from one `signoff run signoff/ligasdm.toml` on the schematic (no layout is drawn yet), with the kit's models at the three locked corners: tt (0.40 V, 27 C, vddd 1.20 V), slow (ss, 0.36 V, 0 C, worst-case passives, vddd 1.08 V) and fast (ff, 0.44 V, 70 C, best-case passives, vddd 1.32 V). "No value" means the bench did not give the figure, with the reason in `signoff/pending`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| power, total, nW | at most 60 | 34.9 | | | met |
| power, stretch, nW | at most 30 | 34.9 | | | missed (stretch) |
| f0, kHz | 60 to 120 | 88.5 | no value | no value | open |
| depth at +75 mV | 0.35 to 0.65 | 0.560 | no value | no value | open |
| depth at -75 mV | 0.35 to 0.65 | 0.537 | no value | no value | open |
| supply shift, mV | at most 5 | 6.26 | no value | 4.53 | open |
| offset sigma, mV | at most 5 | 7.0 from 27 of 30 samples | | | open |
| start-up, us | at most 200 | 115 | 173 | no value | open |
| sine SNDR at 50 mVpp, dB | at least 50 | 59.7 | 34.3 | 56.2 | met at tt, open at corners |

The vdda and vddd shares of the power at tt are 30.7 nW and 4.2 nW. At slow, the ±75 mV modulators of the dc bench drift to duty cycles of 0.05 and 0.91, so the depth there is near 0.85 to 0.9. At fast, the dc bench ran to 250 us before ngspice stopped. The sine's harmonics at tt are -67.5 dBc (second) and -60.9 dBc (third). The behavioural model, the decimator and its flow, and the core's layout are not built yet, so their rows are open.

Block figures, from `signoff sim` of the block benches (schematic):

| Figure | slow | tt | fast | Bench |
|---|---|---|---|---|
| core f0 alone, kHz | 77.3 | 89.1 | 112.5 | `core_delay` |
| INV1 trip point, mV | 243 | 174 | 121 | `core_delay` |
| tau1 rise / fall, us | 0.55 / 2.11 | 1.21 / 1.76 | 0.77 / 1.21 | `core_delay` |
| H (hysteresis step of P), mV | 16.5 | 19.3 | 22.7 | `core_delay` |
| level shifter skew, ns | 89 | 6.5 | -8.6 | `levelshifter` |
| level shifter static current, nA | 0.07 / 0.12 | 0.10 / 0.15 | 1.21 / 1.66 | `levelshifter` |
| level shifter energy per edge (mean), fJ | 16.9 | 23.3 | 30.1 | `levelshifter` |

`make crossings` ran the core bench alone (schematic) at 24 crossings of process (ss, ff, sf, fs), supply (0.36, 0.44 V), temperature (0, 70 C) and passives (worst and best case). Its f0 lies between 68.7 kHz (ss, 0.36 V, 0 C, worst-case passives) and 107.3 kHz at 23 of them, and reaches 121.0 kHz at ff, 0.36 V, 70 C with best-case passives, which is listed as open. The INV1 trip point spans 119 to 242 mV over the crossings.

The core figures at slow and fast and the tau1 values at tt in the table above come from runs before the final capacitor array (seven units each for C1 and C2 rather than eight) and before the vbp charge cancellation; the tt f0, trip point and H are from the final core.

## Using the project

Two commands do all the work on a fresh machine with the tools below:

```
make          # runs the whole modulator at typical, bench by bench, and prints its figures
make test     # unit tests, then signoff run on each configuration in signoff/, then signoff/pending
```

The project needs:

- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- Python 3 with NumPy and pytest (pytest is installed from PyPI by `.ci/run`).

`make crossings` runs the core and level-shifter benches at 24 corners outside the locked ones (`sizing/crossings.toml`). The OTA benches hold their output at the trip point that each locked corner gives, so they are run at the locked corners only. `python3 sizing/gmid.py` and `python3 sizing/delay.py` print the gm/ID and inverter-delay tables from which the blocks were sized; their output is made at run time and not kept.

## Benches

Row benches drive each input through 100 kΩ with 1 pF, sink iref with a 5 nA source (ramped with the supplies) in parallel with 1 GΩ and 0.2 pF, ramp both supplies in 10 µs, and load dout with the kit's `sg13g2_dfrbp_1` on its own supply and 10 fF of wire (`benches/harness.spice`). Output edges are decoded by `measure/` through `benches/duty_post.py` and `benches/sine_post.py`; a missing edge, file or window fails the run.

| Bench | What it runs | Figures |
|---|---|---|
| `power` | one modulator at zero input, supply currents over whole periods | total_nw, vdda_nw, vddd_nw |
| `dc` | three modulators at -75, 0 and +75 mV | f0_khz, u_pos, u_neg, u_zero |
| `supply` | vdda stepped from 0.36 to 0.44 V, with a 25 mV input step at each supply for the gain | shift_mv, gain_per_v |
| `offset` | zero input, then 25 mV for the gain, 30 fixed-seed mismatch samples | offset_mv |
| `startup` | both supplies ramped from 0 in 10 µs | two_periods_us |
| `sine` | 50 mVpp differential at 1 kHz, one cycle from 250 µs, each period's duty at its mid-time | sndr_db |
| `ota_op`, `ota_gm`, `ota_noise` | OTA operating point, Gm curve, `.noise` in 0.5 to 30 Hz | block figures, not rows |
| `core_delay` | core with P loaded as by the OTA | trip point, tau1, tau2, H, f0, slopes |
| `levelshifter` | level shifter driven by the oscillator's inverters | static current, energy per edge, skew |

Every simulation uses `method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 cshunt=1e-16` (see `doc/failures.md`). The sine bench runs at 1 kHz rather than a lower frequency to keep its run within minutes; each cycle still holds about 85 output periods.

Run times on this machine, one ngspice thread a run, with other runs sharing the 8 cores (from the same signoff run):

| Bench | tt | slow | fast |
|---|---|---|---|
| `power` | 1 min | | |
| `dc` | 9 min | 5 min (no value) | 10 min (stopped) |
| `supply` | 4 min | 3 min (no value) | 4 min |
| `startup` | 1.5 min | 1 min | 1 min (stopped) |
| `sine` | 6 min | 4 min | 7 min |
| `offset`, each of 30 samples | 2 min | | |

In `.ci/run` on a clean clone, the rows took 18 minutes and the planted fault 6 minutes on 8 cores, and the whole script 26 minutes.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the fix and the bench that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
