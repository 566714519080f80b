# ligasdm

ligasdm is an asynchronous sigma-delta modulator (ASDM), hard IP for a wearable biopotential SoC on IHP SG13G2. It turns a differential input of up to ±75 mV, at 0.2 V common mode, into a 1.2 V pulse train near 90 kHz whose duty cycle is (1 + u)/2, with u proportional to the input. A decimator in the 1.2 V core (`rtl/decimator.sv`, SystemVerilog) counts the high time of that train on a 16.384 MHz clock and gives 16-bit words at 128 S/s. The analog part runs from 0.36 to 0.44 V and takes a 5 nA bias current from a pin. A pin `en` at vddd levels turns it off between records, to under 1 nW. The whole modulator is one drawn macro, 420 by 235 um, with a LEF abstract. `doc/datasheet.md` is the datasheet.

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
 en ── enable ── enb ── headers of vdda_on and of the level shifter, dout clamp, pin switch, kick arming
```

## Blocks

Each block is one hand-written SPICE subcircuit in `ip/`, on sg13_lv devices and cap_cmim, with the reason for each size beside the device. Devices stay inside the models' range (L of 0.13 to 10 µm, at most 10 µm a finger); longer devices are series stacks. Every block is drawn, the whole modulator is one drawn macro (see Macro), and every row simulates the extracted macro.

| Block | File | Ports | Function |
|---|---|---|---|
| `enable` | `ip/enable.spice` | en enb iref iref_on vdda vdda_on vddd vss | enable inverter at 1.2 V, the pMOS header that feeds every analog block from vdda_on, its discharge switch, the iref pin switch and its shunt |
| `ota` | `ip/ota.spice` | inp inn out vbp enb vdda vss | bulk-driven symmetrical OTA, tail 4.75 IREF, a replica loop that biases the pair gates, output copies at half the mirror current through matched chains, gate-only devices that balance its two mirror paths, start-up kick armed by enb |
| `caparray` | `ip/caparray.spice` | p k vdda vss | C3 of one 3.5 µm MIM unit (about 18 fF), C1 = C2 of eight 4.7 µm units each |
| `oscillator` | `ip/oscillator.spice` | p k y yb vbp vbn vdda vss | INV1 (two IREF-referenced trip stages and a K driver), INV2, a 2 IREF source switched in its source leg (`isource`), an IREF sink (`isink`) |
| `core` | `ip/core.spice` | p y yb vbp vbn vdda vss | oscillator and caparray; drawn in `layout/core.py` |
| `biasmirror` | `ip/biasmirror.spice` | iref vbp vbn enb vdda vss | pMOS diode on the pin, a 2 IREF vbn branch, dummy switches that match the source's switch, start-up kick armed by enb, a vbp tie for power-down |
| `levelshifter` | `ip/levelshifter.spice` | y yb dout vbn enb vddd vss | Wilson-mirror level shifter to 1.2 V with a cross-driven input pair and vbn-limited holders, a power-down header and a dout clamp |
| `asdm` | `ip/asdm.spice` | inp inn iref en dout vdda vddd vss | top level; drawn as the macro by `layout/asdm.py` |

## Ports of `asdm`

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.2 V common mode | differential input, ±75 mV full scale |
| iref | input | analog | bias current, 5 nA nominal, sunk from the pin |
| en | input | vddd | high to run, low to power down |
| dout | output | vddd | modulator output, low while en is low |
| vdda | supply | 0.36 to 0.44 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply, level shifter only |
| vss | ground | | ground and substrate |

## Power-down

Pin `en`, at vddd levels, runs the modulator while it is high. While it is low, nothing but leakage flows from vdda or vddd, the iref pin takes no current from vdda, and dout is held low. `ip/enable.spice` holds the switch:

- an inverter in the vddd domain makes enb from en;
- a pMOS header (40 um, L = 0.3 um) feeds every analog block from `vdda_on`, so the bias mirror, the OTA and the core all keep the ratios they have on one supply. Its gate swings to vddd while off, 0.9 V past its source;
- a minimum nMOS opens the iref pin, and a shunt of two minimum nMOS in series feeds the reference's current from vss while off, so the pin rests at 0 V;
- a minimum nMOS gated by enb empties `vdda_on` within about a microsecond of en falling, so every off, however short, leaves both kicks armed and the wake runs as from a long off.

The level shifter hangs from a pMOS header of its own in the vddd domain, and a minimum nMOS clamps dout to vss while enb is high, also with vdda down. Both start-up kicks are armed by enb: a minimum nMOS from each kick capacitor to the supply empties it while the supply is cut, so each kick fires once as en rises. Running, both ends of that switch sit at vdda, and it leaks nothing. A two-device tie holds vbp at vss while off, because with the pin open the vbp line floated and the operating point at slow did not converge.

An nMOS footer does not cut at fast: at ff and 70 C this kit's sg13_lv nMOS passes about 1 nA per um of width at VGS = 0, even 10 um long. A pMOS whose gate sits 0.9 V past its source passes about 7 pA per um, most of it tunnelling at the drain edge, and an nMOS with its gate at vddd over an inverted channel draws 0.45 nA per um2 of gate at tt and 3.8 nA at ff. So every cut is a pMOS header, and every nMOS whose gate takes vddd levels is minimum size.

The off current at ff, 70 C, with vdda at 0.44 V and vddd at 1.32 V, by block (`signoff sim signoff/ligasdm.toml off_budget --corner slow,tt,fast`, schematics with the core extracted, gate current into each enb line charged to the block whose gates take it):

| Block | slow, nW | tt, nW | fast, nW |
|---|---|---|---|
| enable (header, inverter, pin switch and shunt) | 0.021 | 0.097 | 0.609 |
| biasmirror | 0.004 | 0.004 | 0.042 |
| ota | 0.003 | 0.010 | 0.051 |
| core | 0.001 | 0.005 | 0.073 |
| levelshifter | 0.004 | 0.002 | 0.064 |
| total | 0.033 | 0.120 | 0.840 |

Running, the header drops up to about 3 mV at slow, where its VSG is only 0.36 V, and f0 at slow fell by about 2 kHz against the design without the power-down devices. The pin's shunt and the vbp tie each add about 70 pA to the bias diode's current at fast and under 1 pA at tt.

## Macro

The whole modulator is one macro, `asdm`, 425.5 by 234.6 um (99 840 um2), drawn by `layout/asdm.py` from the blocks' own layouts. Each block has a short script of its own in `layout/` (`core.py`, `ota.py`, `biasmirror.py`, `enable.py`, `levelshifter.py`) that reads its sizes from its netlist in `ip/`, places the kit's PCells made through the klayout module, and wires them on Metal1 to Metal3; `layout/kit.py` holds the few helpers they share. The OTA sits at the left with the inputs on the left edge, the core to its right with the bias mirror under it, the enable switch at the lower right beside the iref pin, and the level shifter at the right of the core with dout and vddd on the right edge. The macro's routes run on Metal4 across and Metal5 along, over the blocks, and `layout/asdm.py` checks them against each other and against the blocks' own Metal4 and Metal5 before it writes `build/layout/asdm.gds` and the abstract `build/layout/asdm.lef`.

| Pin | Edge | Layer | Position of the pin shape, um |
|---|---|---|---|
| inp | left | Metal4 | x 0 to 3.4, y 170.4 to 171.2 |
| inn | left | Metal4 | x 0 to 3.4, y 222.1 to 222.9 |
| iref | bottom | Metal4 | x 414.0 to 414.8, y 0 to 3.4 |
| en | right | Metal4 | x 422.1 to 425.5, y 11.5 to 12.3 |
| dout | right | Metal4 | x 402.3 to 425.5, y 97.5 to 98.3 |
| vdda | right | Metal4 | x 416.6 to 425.5, y 5.0 to 5.8 |
| vddd | right | Metal4 | x 422.1 to 425.5, y 33.2 to 34.0 |
| vss | bottom and left | Metal4 | the strap along the bottom edge, x 0 to 221.4, y 2.2 to 3.8 |

The abstract obstructs the whole macro on every layer from Metal1 to TopMetal2, so no route of the SoC crosses P, the OTA or the bias lines; route to the pins from outside the macro on Metal4.

| Block | Script | Size, um | Area, um2 | Matching |
|---|---|---|---|---|
| `ota` | `layout/ota.py` | 213.0 by 230.6 | 49 131 | each input device in two n-wells (its bulk) in A B over B A with dummies at each row end; diodes interdigitated with their copies in two-dimensional common-centroid groups; every stack one diffusion strip; the tail's nineteen vbp fingers and the replica's vbp source in one group at the lower right, at the height of the bias mirror's diode row, whose centroid lies about 150 um to the right |
| `core` | `layout/core.py` | 184.8 by 121.9 | 22 535 | C3 at the centre of a 5 by 5 common-centroid MIM array in a ring of dummies; the switched source, its dummy and the sink side by side |
| `biasmirror` | `layout/biasmirror.py` | 184.3 by 21.3 | 3 918 | the diode's four 5 um / 10 um fingers among the vbn copy's eight in one common-centroid row (B A B B A B B A B B A B) with dummies; the two vbn stacks as mirrored strips |
| `enable` | `layout/enable.py` | 14.2 by 25.6 | 363 | |
| `levelshifter` | `layout/levelshifter.py` | 36.9 by 22.2 | 821 | vbn reaches each holder's gate at its middle, with vss shields between the holders and the y, yb and dout tracks |

The blocks' areas add up to 76 768 um2; the routes, straps and the space around the blocks take the rest. The pair's two n-wells per input (3 345 um2 and 340 um of edge) are the inputs' capacitance to the substrate, which Magic's deck does not extract, so the bench harness adds the kit's n-well diode of that size on each input.

Each block has a configuration of kind analog (`signoff/ota.toml`, `signoff/biasmirror.toml`, `signoff/enable.toml`, `signoff/levelshifter.toml`, `signoff/core.toml`) with the three corners, DRC, LVS, extraction and one row of its own; `signoff/asdm.toml` holds the macro's DRC, LVS, extraction, the abstract's check, the locked `macro_f0` row, its area and the coupling rows. `make layout` also extracts each block and the macro through these configurations and merges every device's fingers back into one instance with its ng (`layout/fingers.py`), and `signoff/ligasdm.toml` runs every row on those netlists through signoff's `extracted` key. Magic extracts one instance a finger; split, the OTA found no operating point near zero input at fast, and a dc run took twice as long.

![macro layout](doc/asdm_layout.png)

`doc/asdm_layout.png` is made by `python3 layout/plot.py build/layout/asdm.gds doc/asdm_layout.png 1400`.

## Decimator

`rtl/decimator.sv` passes dout through two flip-flops, counts the clocks at which the second is high over frames of 128 000 clocks, and at the end of each frame loads the count halved into `word` and pulses `word_valid` for one clock. Its reset is asserted at once and released through two flip-flops of its own.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 16.384 MHz |
| rst_n | input | 1 | reset, asserted low, asynchronous |
| din | input | 1 | dout of the modulator, asynchronous |
| word | output | 16 | high clocks of the last frame, halved (0 to 64 000) |
| word_valid | output | 1 | high for one clock as word is loaded, 128 times a second |

If rst_n rises between clock edges a - 1 and a, the count starts at edge a + 2, and at edge n it adds din as sampled at edge n - 2. The model counts its own edges by the same rule (`model/count.py`). The testbenches run the clock at exactly 61 035 ps, because 61.035 156 25 ns has no exact Verilog time, and the model places every edge half a picosecond off that grid, so no edge meets a clock edge.

`flow/run.sh` takes the decimator through the stock OpenROAD flow of `$FLOW_HOME` for ihp-sg13g2 (`flow/config.mk`, `flow/decimator.sdc`), repairing at the slow and fast corners, and then times the routed design at each corner alone with a 5 % derate on cells and nets (`flow/slack.tcl`). din and rst_n are asynchronous: each is bounded to one clock period and has no hold check. `word` and `word_valid` are given 30 % of the period as output delay.

## Model

`model/` is a behavioural model of the modulator that follows the charge on P edge by edge (`model/asdm.py`). In each half period P moves at the slope that the core bench measured for its current source or sink, plus the OTA's current over P's capacitance. The OTA's current is a polynomial fitted to its Gm curve (`ota_gm`), less its output conductance times P's distance from the trip point. When P passes the trip point, K switches after INV1's delay: a fixed slewing time plus the time P takes to cross a fixed overdrive at that edge's slope. The core bench gives the delay at its own slope, and two more runs of it with 1.5 nA added to or taken from P (`core_delay_plus`, `core_delay_minus`) split it. At every corner the rising edge is nearly all slewing, and the falling edge has 7 to 8 mV of overdrive. Then P steps by H. y switches after INV2's delay, and dout after the level shifter's rise or fall delay. P's step and the charge left on P at each switching are solved from the core bench's y phases. No fixed delay is added to each half period, so the delays lengthen the period and leave the duty as charge balance sets it.

The model's noise is an estimate: ngspice's devices are silent in transient, so the model adds a seeded noise series to the input, whose spectrum is a flicker and white fit to the `.noise` spectra of `ota_noise` and `ipath_noise` at that corner. It counts dout's edges as the decimator does and takes the SNDR in 0.5 to 30 Hz from the mean spectrum of eight records of 512 words, each with its own noise seed and a Hann window, because the noise power in one record's band is itself a random quantity, and a single record's SNDR moved by up to 2 dB from seed to seed.

The command bench `model` (`python3 -m model bench`, with the blocks listed in its `cell`) runs `core_delay` (and twice more with ±1.5 nA into P), `ota_gm`, `ota_noise`, `ipath_noise` and `levelshifter` at its corner through signoff's header and netlist, and the whole modulator at -75, 0 and +75 mV (`benches/model_modulator.sp`, each from its operating point, window 70 to 150 us), two simulations at a time (`MODEL_JOBS`). A modulator run whose operating point fell back on ngspice's transient start, or was not found at all, is refused and run once more with dout's low state as a further first guess. It writes `parameters.json`, dout's edges and the words in its run folder, and prints:

| Figure | Meaning |
|---|---|
| sndr_db | 50 mVpp at 10 Hz, with the noise estimate, seeds 1 to 8 (row `sndr`) |
| sndr_seed_least_db, sndr_seed_most_db | the least and most SNDR of the eight records alone |
| sndr_full_scale_db | 150 mVpp at 10 Hz, with the noise estimate, seeds 11 to 18 (row `sndr_stretch`) |
| sndr_counting_db | 50 mVpp at 10 Hz with no noise: the counting residual and distortion |
| sndr_linear_db | 50 mVpp at 10 Hz with no noise, through an OTA of io = gm·vin − go·(P − trip) with gm at zero input: the counting residual and the core's own distortion |
| sndr_noise_db | the SNDR that the noise estimate alone leaves to a 50 mVpp sine |
| frequency_error | largest relative difference of the model's frequency from the transistors' at −75, 0 and +75 mV |
| noise_uv, noise_ota_estimate_uv, noise_ipath_estimate_uv | the fitted noise in 0.5 to 30 Hz, input-referred |
| duty_error | largest difference of the model's duty from the transistors' at -75, 0 and +75 mV (row `model_agreement`) |
| duty_\*_model, duty_\*_transistors, frequency_\*_model_khz, frequency_\*_transistors_khz | duty and frequency at each input |

`python3 -m model edges --parameters FILE ...` writes the edges and words for the decimator's bench, and `python3 -m model period --parameters FILE` prints the counting residual with the carrier's period stretched over ±8 %. `tests/cases/model_tt.json` is the `parameters.json` that the model bench wrote at tt in the run behind `doc/transfer.png` (see the datasheet); the logic bench reads it, so that it needs no analog simulation.

## Results

The figures below come from `.ci/run` on a clean clone of commit 9b204db (32 minutes on this machine's 8 cores), with the kit's models at the three locked corners: tt (0.40 V, 27 C, vddd 1.20 V), slow (ss, 0.36 V, 0 C, worst-case passives, vddd 1.08 V) and fast (ff, 0.44 V, 70 C, best-case passives, vddd 1.32 V). Every transistor row simulates the extracted macro: Magic's netlist of the whole drawn modulator, routes included, with each device's fingers merged into one instance with its ng. The offset row is a mismatch run of that netlist at tt. The SNDR and agreement rows come from the model, with parameters from block benches run on the drawn blocks' extractions at the same corner in the same command, and its noise is an estimate from `.noise`. The logic rows come from the decimator's benches and the stock flow. The power-down and macro rows are the project's own, in `signoff/ligasdm.toml` and `signoff/asdm.toml`.

| Row | Source | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| power, total, nW | extracted macro | at most 60 | 56.0 |  |  | met |
| power, stretch, nW | extracted macro | at most 30 | 56.0 |  |  | missed (stretch) |
| f0, kHz | extracted macro | 60 to 120 | 90.6 | 71.9 | 108.2 | met |
| depth at +75 mV | extracted macro | 0.35 to 0.65 | 0.546 | 0.529 | 0.453 | met |
| depth at -75 mV | extracted macro | 0.35 to 0.65 | 0.536 | 0.542 | 0.450 | met |
| supply shift, mV | extracted macro | at most 5 | 0.24 | 2.03 | 0.22 | met |
| offset sigma, mV, 30 samples | extracted macro | at most 5 | 2.08 |  |  | met |
| start-up, us | extracted macro | at most 200 | 154.8 | 183.8 | 148.3 | met |
| sine SNDR at 50 mVpp and 2 kHz, dB | extracted macro | at least 50 | 60.7 | 60.8 | 61.1 | met |
| SNDR of the words at 50 mVpp and 10 Hz, dB | model, noise estimated | at least 50 | 52.32 | 52.35 | 51.61 | met |
| SNDR of the words at 150 mVpp and 10 Hz, dB | model, noise estimated | at least 40 | 45.7 | 46.3 | 46.8 | met (stretch) |
| duty error of the model at -75, 0 and +75 mV | model against the extracted macro | at most 0.02 | 0.0034 | 0.0108 | 0.0023 | met |
| decimator words that differ from the model's count | logic bench | 0 | 0 of 262 |  |  | met |
| unknown outputs after reset | Icarus | 0 | 0 |  |  | met |
| violations after routing | stock flow | 0 | 0 |  |  | met |
| worst setup slack at slow and fast, 5 % derate, ns | stock flow | at least 0 | 41.8 |  |  | met |
| worst hold slack at slow and fast, 5 % derate, ns | stock flow | at least 0 | 0.126 |  |  | met |
| power with en low, nW (`off_power`) | extracted macro | at most 1 | 0.100 | 0.016 | 0.706 | met |
| wake from a long off, two periods, us (`wake`) | extracted macro | at most 200 | 136.2 | 178.8 | 142.6 | met |
| wake after any off, longest of five, us (`wake_any_off`) | extracted macro | at most 200 | 136.2 | 178.9 | 142.6 | met |
| dout edges while en is low (`off_quiet`) | extracted macro | 0 | 0 | 0 | 0 | met |
| dout edges within 2 us of en falling in a high phase (`off_fall`) | extracted macro | exactly 1 | 1 | 1 | 1 | met |
| dout edges while vdda ramps with en low (`off_ramp_quiet`) | extracted macro | 0 | 0 | 0 | 0 | met |
| power after vdda ramped with en low, nW (`off_ramp_power`) | extracted macro | at most 1 | 0.100 | 0.016 | 0.706 | met |
| start-up with en and vddd up before vdda, us (`wake_en_first`) | extracted macro | at most 200 | 154.6 | 183.4 | 147.9 | met |
| macro f0 alone (`signoff/asdm.toml`, `macro_f0`), kHz | extracted macro, Magic's netlist | 60 to 120 | 91.1 | 71.5 | 108.7 | met |
| macro area (`macro_area`), um2 | drawn macro | at most 110 000 | 99 840 |  |  | met |
| coupling from P to en, enb, vddd, iref, iref_on (`p_async`), fF | extracted macro | at most 0.05 | 0 |  |  | met |
| coupling from y, yb, dout to the bias and OTA nodes, pairs outside the core (`bias_switching`), fF | extracted macro | at most 0.1 | 0.062 |  |  | met |
| coupling from y, yb to vbp, vbn in the whole macro (`bias_loop`), fF | extracted macro | at most 0.1 | 0.74 |  |  | missed, in `signoff/pending` |
| core f0 alone (`signoff/core.toml`), kHz | extracted core | 60 to 120 | 94.9 | 78.5 | 109.0 | met |
| OTA gm at zero input (`signoff/ota.toml`), nS | extracted OTA | 31 to 43 | 38.3 | 37.6 | 34.2 | met |
| sink copy over IREF (`signoff/biasmirror.toml`) | extracted bias mirror | 0.9 to 1.1 | 0.996 | 0.991 | 1.050 | met |
| header drop at 0.2 uA (`signoff/enable.toml`), mV | extracted enable switch | at most 10 | 0.50 | 6.67 | 0.15 | met |
| level-shifter skew (`signoff/levelshifter.toml`), ns | extracted level shifter | -20 to 20 | 2.11 | -12.15 | 2.71 | met |

`signoff run` of `signoff/ligasdm.toml`, `signoff/core.toml` and the four block configurations end in SIGNOFF PASS in that run, and `signoff/asdm.toml` in SIGNOFF OPEN with only `bias_loop` open and listed in `signoff/pending`. The six planted faults are caught: `swapped_ota_inputs` by depth_pos (u at +75 mV from -0.450 to -0.542), `narrow_tail` by sndr (47.2 to 48.5 dB over the corners, with the OTA's gm halved), `one_flop_synchroniser` by logic_bench (54 words differ), `header_gate_on_en` by off_power (343 to 35 681 nW), `swapped_c3_plates` by LVS of the core and `ota_pair_wells` by LVS of the OTA. The core's couplings of y and yb to vbp and vbn are 0.20, 0.52, 0.002 and 0.005 fF, and the level shifter's own vbn to y, yb and dout 0.084, 0.044 and 0.062 fF (each block's Magic netlist from `make layout` in that run).

The vdda and vddd shares of the power at tt are 48.5 nW and 7.5 nW; the drawn level shifter's slower internal edges at slow take the vddd share from 3.3 nW (schematic) to 7.5 nW. At zero input u is 0.005, -0.007 and 0.0003 at tt, slow and fast, and the duty moved by at most 0.0015 between the halves of any dc window and by at most 0.002 in any supply window. The supply bench's gain is 3.70, 3.89 and 3.07 per volt of input at tt, slow and fast. The 30 offsets lie between -5.26 and 3.86 mV with a mean of -0.35 mV. The sine's second harmonic is -66.2, -68.3 and -63.6 dBc and its third -62.1, -61.7 and -65.0 dBc at tt, slow and fast. The wake after each off, in us:

| Off | tt | slow | fast |
|---|---|---|---|
| long (from the operating point with en low) | 136.2 | 178.9 | 142.6 |
| 1 us | 130.6 | 135.7 | 131.8 |
| 5 us | 130.3 | 136.9 | 131.1 |
| 25 us | 130.8 | 137.1 | 131.3 |
| 100 us | 133.7 | 134.3 | 132.9 |

Against the CI run of commit e0b0604, the wider source switches and INV2 pull-downs of the supply fix and the start-up kick on the OTA's sink gate moved f0 from 88.7, 67.9 and 106.4 kHz to 90.6, 71.9 and 108.2 kHz, start-up at slow from 197.6 to 183.8 us, the sine at slow from 53.9 to 60.8 dB, the model's duty error at slow from 0.0175 to 0.0108, and power at tt from 54.2 to 56.0 nW; the supply bench at slow, with each run held at its own supply, read 5.35 mV before the fix (commit e227945).

### Noise

ngspice's devices are silent in transient, so the transistor rows above say nothing about noise. The in-band noise is an estimate from `.noise`, input-referred in 0.5 to 30 Hz, for the OTA and for the current path (the switched source, the sink and the vbn branch, whose flicker moves the duty as i_sink/i_source and reaches the input through the OTA's gm at the same corner). Schematic, from `signoff sim signoff/ligasdm.toml ota_noise ipath_noise --corner slow,tt,fast` of the design committed as d1faa10:

| Estimate, uV rms | slow | tt | fast | Bench |
|---|---|---|---|---|
| OTA | 26.0 | 25.9 | 29.5 | `ota_noise` |
| current path | 19.6 | 18.6 | 19.8 | `ipath_noise` |
| both | 32.6 | 31.9 | 35.5 | root sum of squares |

Over the 24 crossings of `make crossings` the OTA gives 24.4 to 29.8 uV and the current path 17.8 to 20.5 uV. Against 17.7 mV rms of a 50 mVpp sine, 36 uV alone would leave 54 dB, and the decimator's counting residual comes on top. The model fits a flicker and white spectrum to each bench's density and adds a seeded series of it to the input. In the CI run of commit 9b204db, on the drawn blocks' extractions, its fits give the figures below in 0.5 to 30 Hz, and the SNDR of its words in parts:

| Model, 50 mVpp at 10 Hz | slow | tt | fast |
|---|---|---|---|
| OTA noise, fitted, uV rms (estimate) | 26.4 | 26.1 | 29.6 |
| current-path noise, fitted, uV rms (estimate) | 19.6 | 18.5 | 19.7 |
| both, uV rms (estimate) | 32.8 | 32.0 | 35.5 |
| SNDR with a linear OTA and no noise (counting residual and the core's distortion), dB | 58.7 | 56.7 | 58.1 |
| SNDR without noise (counting residual and distortion), dB | 57.6 | 57.9 | 57.0 |
| SNDR that the noise estimate alone leaves, dB | 54.6 | 54.8 | 53.9 |
| SNDR with the noise estimate, mean spectrum of eight records, dB | 52.4 | 52.3 | 51.6 |
| SNDR of single records, least to most, dB | 51.6 to 53.0 | 51.6 to 53.3 | 50.8 to 52.2 |
| frequency error against the extracted macro, largest of -75, 0 and +75 mV | 9.3 % | 4.3 % | 1.8 % |

The counting residual moved by about 1 dB between `make plots` of commits 3bd7c53 and 28bd84e, whose core bench figures differed by under 0.1 % (a 5 and a 20 ns step limit), because it depends on how the carrier's period falls against the frame; `python3 -m model period` on the parameters of fast moved the noiseless figure by up to 5 dB between 1 % steps of the period. The sndr row's margin is 1.6 dB at fast, and every single record stays above 50.7 dB. At fast the noiseless figure is 57.0 dB and the noise estimate alone leaves 53.9 dB, so both parts must still rise by about 1.4 dB for the goal of 53 dB at every corner, which stays open after three attempts (`doc/failures.md`, "SNDR margin"). At slow the model runs 9.3 % faster than the extracted macro (see H3 in `doc/design_review.rst`), so its counting residual there is taken at the wrong carrier frequency.

### Blocks

These block figures come from the design before its blocks were drawn and before C3 was reduced: schematic unless stated, from the block benches that the model bench ran at each corner in the CI run of commit 8993677 (`ota_gm`, `ipath_noise`, `levelshifter`), from `signoff sim signoff/ligasdm.toml ota_op ota_distortion --corner slow,tt,fast` of the same commit (run after CI, outside it), and, for the core, from `signoff run signoff/core.toml` in the same CI run on the extracted layout. The drawn blocks' own rows are in the results table above; `make crossings` gives the block benches on the extractions at 24 crossings (see Crossings).

| Figure | slow | tt | fast | Bench |
|---|---|---|---|---|
| core f0 alone, kHz (extracted) | 69.7 | 82.8 | 94.0 | `core_delay` |
| INV1 trip point, mV (extracted) | 232 | 174 | 122 | `core_delay` |
| tau1 rise / fall, us (extracted) | 1.19 / 2.95 | 1.59 / 2.40 | 1.48 / 2.08 | `core_delay` |
| tau2, ns (extracted) | 328 | 35 | 15 | `core_delay` |
| OTA u at +75 / -75 mV, io over 5 nA | 0.568 / 0.566 | 0.562 / 0.562 | 0.497 / 0.509 | `ota_gm` |
| OTA second / third harmonic of io at 2 kHz, dBc | -65.0 / -61.9 | -61.8 / -62.7 | -74.7 / -66.0 | `ota_distortion` |
| OTA io at zero input, nA | 0.004 | 0.001 | -0.030 | `ota_gm` |
| OTA output conductance, nS | 1.0 | 0.9 | 8.8 | `ota_gm` |
| OTA power, nW | 23.8 | 26.6 | 33.8 | `ota_op` |
| OTA \|io\| under IREF/2 / within 0.1 nA, us | 84 / 156 | 70 / 128 | 74 / 137 | `ota_op` |
| OTA replica loop, 50 pA step into the pair gates: step, mV / 1 % settling, ms | 2.98 / 2.5 | 6.25 / 5.2 | 5.50 / 4.7 | `ota_replica` |
| source / sink current, nA | 10.05 / 5.02 | 10.30 / 5.13 | 10.92 / 5.41 | `ipath_noise` |
| level shifter skew, ns | 5.3 | 4.5 | 3.3 | `levelshifter` |
| level shifter static current high / low, nA | 0.07 / 0.11 | 0.16 / 0.19 | 1.02 / 0.74 | `levelshifter` |
| level shifter energy per edge (mean), fJ | 13.6 | 18.6 | 24.8 | `levelshifter` |

The replica loop's figures come from `signoff sim signoff/ligasdm.toml ota_replica --corner slow,tt,fast` with the bias mirror before its vbp tie. Its response is one pole with no ringing, with at most 0.006 % overshoot over the three corners and the 24 crossings (steps of 3.0 to 6.8 mV, settling in 2.3 to 5.8 ms), so the loop is stable everywhere. The power-down's vbp tie adds about 70 pA to the bias diode's current at fast (in the modulator the pin shunt adds as much again), which in these block benches raised the source and sink currents there by about 1.3 % and core f0 alone from 92.7 to 94.0 kHz. The level shifter's static current at fast rose from 0.36 / 0.37 nA with its power-down header and clamp, mostly the clamp's leakage from dout while dout is high.

The drawn core is 185 by 122 um (22 535 um2, from `signoff run signoff/core.toml`), with C3 at the centre of a 5 by 5 common-centroid array of MIM units inside a ring of dummies, and the switched source, its dummy and the sink side by side in one orientation. `doc/core_layout.png` shows it (made by `python3 layout/plot.py`).

![core layout](doc/core_layout.png)

### Crossings

`make crossings` runs the block benches at 24 crossings of process (ss, ff, sf, fs), supply (0.36 V with vddd at 1.08 V, 0.44 V with vddd at 1.32 V), temperature (0, 70 C) and passives (worst and best case), on the drawn blocks' extractions with each device's fingers merged (`sizing/crossings.toml`). The table comes from `make crossings CORES=5` on the netlists of commit f7a9945, those of the CI run above (168 runs), and the replica figures below from `make crossings CORES=6 CROSSING_BENCHES=ota_replica` once that bench gave the OTA's kick its running state as a first guess (24 runs).

| Crossing | core f0, kHz | INV1 trip, mV | OTA u at +75 / -75 mV | OTA io at zero input, nA | OTA second harmonic at 2 kHz, dBc | OTA noise estimate, uV | current path noise estimate, uV | level shifter skew, ns | static current high / low, nA | energy per edge, fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.36 V, 0 C, best-case passives | 85.3 | 231 | 0.552 / 0.550 | 0.005 | -63.1 | 26.2 | 19.8 | -13.6 | 0.24 / 0.27 | 25.6 |
| ss, 0.36 V, 0 C, worst-case passives | 78.8 | 231 | 0.552 / 0.550 | 0.005 | -63.1 | 26.2 | 19.8 | -12.2 | 0.24 / 0.27 | 26.7 |
| ss, 0.36 V, 70 C, best-case passives | 102.5 | 173 | 0.499 / 0.501 | -0.006 | -59.6 | 28.2 | 20.5 | 0.9 | 0.31 / 0.32 | 28.3 |
| ss, 0.36 V, 70 C, worst-case passives | 93.7 | 173 | 0.499 / 0.501 | -0.006 | -59.6 | 28.2 | 20.5 | 1.2 | 0.31 / 0.32 | 29.4 |
| ss, 0.44 V, 0 C, best-case passives | 90.5 | 229 | 0.590 / 0.587 | 0.008 | -62.5 | 25.6 | 18.9 | 2.7 | 0.26 / 0.28 | 41.2 |
| ss, 0.44 V, 0 C, worst-case passives | 82.2 | 229 | 0.590 / 0.587 | 0.008 | -62.5 | 25.6 | 18.9 | 3.0 | 0.26 / 0.28 | 42.8 |
| ss, 0.44 V, 70 C, best-case passives | 92.1 | 173 | 0.523 / 0.524 | -0.003 | -59.7 | 27.7 | 19.8 | 3.2 | 0.34 / 0.35 | 44.8 |
| ss, 0.44 V, 70 C, worst-case passives | 83.6 | 174 | 0.523 / 0.524 | -0.003 | -59.7 | 27.7 | 19.8 | 3.5 | 0.34 / 0.35 | 46.5 |
| ff, 0.36 V, 0 C, best-case passives | 108.9 | 162 | 0.580 / 0.577 | 0.007 | -62.3 | 24.7 | 18.1 | 1.2 | 0.39 / 0.40 | 31.0 |
| ff, 0.36 V, 0 C, worst-case passives | 99.0 | 162 | 0.580 / 0.577 | 0.007 | -62.2 | 24.7 | 18.1 | 1.5 | 0.39 / 0.40 | 32.1 |
| ff, 0.36 V, 70 C, best-case passives | 122.5 | 120 | 0.473 / 0.498 | -0.063 | -79.2 | 29.8 | 20.3 | 2.3 | 0.78 / 0.58 | 34.6 |
| ff, 0.36 V, 70 C, worst-case passives | 111.7 | 120 | 0.473 / 0.498 | -0.063 | -78.8 | 29.8 | 20.3 | 2.5 | 0.78 / 0.58 | 35.7 |
| ff, 0.44 V, 0 C, best-case passives | 99.6 | 163 | 0.598 / 0.596 | 0.005 | -62.3 | 24.4 | 17.8 | 1.9 | 0.59 / 0.57 | 48.4 |
| ff, 0.44 V, 0 C, worst-case passives | 89.5 | 163 | 0.598 / 0.596 | 0.005 | -62.4 | 24.4 | 17.8 | 2.1 | 0.59 / 0.57 | 50.0 |
| ff, 0.44 V, 70 C, best-case passives | 108.4 | 122 | 0.488 / 0.515 | -0.067 | -78.7 | 29.3 | 20.0 | 2.7 | 1.11 / 0.85 | 52.8 |
| ff, 0.44 V, 70 C, worst-case passives | 98.4 | 122 | 0.488 / 0.515 | -0.067 | -79.0 | 29.3 | 19.9 | 2.9 | 1.11 / 0.85 | 54.4 |
| sf, 0.36 V, 0 C | 100.6 | 214 | 0.564 / 0.564 | -0.002 | -63.1 | 25.6 | 18.9 | 6.5 | 0.32 / 0.34 | 30.4 |
| sf, 0.36 V, 70 C | 104.8 | 158 | 0.499 / 0.505 | -0.017 | -61.6 | 28.1 | 19.9 | 5.7 | 0.40 / 0.45 | 33.5 |
| sf, 0.44 V, 0 C | 90.3 | 214 | 0.581 / 0.582 | -0.003 | -63.3 | 25.4 | 18.6 | 4.4 | 0.42 / 0.44 | 47.4 |
| sf, 0.44 V, 70 C | 91.6 | 159 | 0.519 / 0.525 | -0.016 | -61.7 | 27.6 | 19.4 | 4.5 | 0.55 / 0.60 | 51.4 |
| fs, 0.36 V, 0 C | 92.7 | 176 | 0.580 / 0.573 | 0.015 | -61.6 | 25.2 | 18.7 | -5.2 | 0.26 / 0.28 | 27.1 |
| fs, 0.36 V, 70 C | 107.3 | 122 | 0.497 / 0.496 | 0.001 | -64.8 | 28.5 | 20.2 | -1.2 | 0.45 / 0.35 | 30.5 |
| fs, 0.44 V, 0 C | 88.3 | 177 | 0.603 / 0.597 | 0.015 | -61.5 | 24.9 | 18.2 | 0.5 | 0.32 / 0.31 | 43.5 |
| fs, 0.44 V, 70 C | 100.3 | 124 | 0.517 / 0.516 | 0.004 | -65.1 | 28.0 | 19.7 | 1.6 | 0.54 / 0.40 | 47.8 |

The extracted core's f0 lies between 78.8 and 122.5 kHz: at ff, 0.36 V, 70 C with best-case passives it passes the 120 kHz of the f0 row, because C3 was made smaller for the start-up row at slow (see `doc/failures.md`, "Start-up at slow on the extracted macro"); the locked corners hold, and the case stands in `signoff/pending`. The level shifter's skew lies between -13.6 and 6.5 ns, within its 20 ns budget, but between the two supply ends it moves by up to 16.3 ns at ss, 0 C with best-case passives, against 10 ns (`signoff/pending`). The OTA's u at 75 mV, as io over 5 nA, lies between 0.473 and 0.603, its io at zero input between -0.067 and 0.015 nA, lowest at ff, 70 C (where the weaker kick devices of commit cbc1f2d gave -0.015 nA), and the second harmonic of io at 2 kHz between -79.2 and -59.6 dBc. The noise estimates are 24.4 to 29.8 uV for the OTA and 17.8 to 20.5 uV for the current path. The replica loop's step response (`ota_replica`) is one pole at all 24 crossings, with steps of 3.1 to 6.8 mV, overshoot at most 0.0063 % and 1 % settling in 2.6 to 6.1 ms, and the pair gates moved by at most 0.0084 % of the step in the millisecond before it.

Two findings in the drawn blocks are not acted on, and no row or budget fails under them. The bias mirror's kick inverter xmktn (0.5 um / 1 um, gate near 0 V, 0.44 V across it) leaks about 2.8 nA from vdda at fast while running, 56 % of IREF and about 1.2 nW (`biasmirror_op` on the extracted bias mirror, commit e7a2de5); the power row and its budget are judged at tt, where it is far smaller, and the OTA's kick has the same inverter. Magic's deck gives large poly capacitances on the OTA's gate nets (inp to pg 224 fF, mirrorn to vdda 467 fF, vbp to vdda 132 fF, in the OTA's Magic netlist from `make layout` in the CI run of commit 9b204db); whether part of it is gate area that the device model already counts was not checked.

The OTA and current-path benches find each corner's trip point on a held oscillator whose P is ramped at 1 mV/us, and hold P's node there.

## Using the project

Two commands do all the work on a fresh machine with the tools below:

```
make          # draws and extracts the blocks and the macro, then runs eight row benches at typical side by side and prints their figures
make test     # unit tests, then signoff run of each drawn block's and the macro's configuration beside signoff/ligasdm.toml, then signoff/pending
```

Both first install NumPy, pytest and gdstk from PyPI through `requirements.txt` (`make packages`), and both draw and extract the layouts before any bench that reads them. `make` runs up to as many benches at once as `nproc` gives, keeps each bench's output in `build/signoff/typical-BENCH.log`, prints the logs in order once all have ended, and fails if any bench failed. On a fresh clone of commit 87c5a19 with an empty HOME, `make` drew and extracted the layouts and ended with every row met in 7.4 minutes on this machine's 8 cores, with nothing else running (the Python packages were already installed, so pip only checked them); `wake_any` is its longest bench. On a fresh clone of commit 2135d88 with an empty HOME it ended with exit status 0 and the same figures in 8.8 minutes, beside two flow runs on four threads.

`make flow` takes the decimator through the stock flow into `build/flow`, and `make plots` installs matplotlib through `requirements-plots.txt`, runs the model bench at the three corners and redraws `doc/transfer.png` and `doc/spectrum.png` from it (`python3 -m model.plot`).

The project needs:

- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- Python 3 with pip and the klayout module, through which the layout scripts make the kit's PCells, and Magic and Netgen, which signoff drives for extraction and LVS. The Python packages from PyPI are listed in `requirements.txt`, and `make`, `make test` and `.ci/run` install them.
- Verilator 5 (the logic bench) with a C++ compiler, Icarus Verilog (the reset test and unit tests), and OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Yosys with `read_slang` and OpenROAD (the flow).

`make layout` draws every block and the macro into `build/layout/`, writes the abstract `build/layout/asdm.lef`, extracts each through its own configuration (`signoff extract`) and merges the fingers into `build/extracted/CELL_fingers.spice`. `signoff run signoff/core.toml` checks the drawn core alone, and the other blocks' and the macro's configurations do the same for theirs: zero DRC errors in the kit's KLayout deck, an LVS match, capacitance extraction, the planted layout faults, and each one's own row.

`make crossings` runs the core, OTA, current-path and level-shifter block benches at 24 corners outside the locked ones (`sizing/crossings.toml`). `python3 sizing/gmid.py` and `python3 sizing/delay.py` print the gm/ID and inverter-delay tables from which the blocks were sized; their output is made at run time and not kept.

## Benches

Row benches drive each input through 100 kΩ with 1 pF, sink iref with a 5 nA source in parallel with 1 GΩ and 0.2 pF, and load dout with the kit's `sg13g2_dfrbp_1` on its own supply and 10 fF of wire (`benches/harness.spice`). Output edges are decoded by `measure/` through `benches/duty_post.py` and `benches/sine_post.py`; a missing edge, file or window fails the run.

The start-up bench ramps both supplies from 0 in 10 µs. The dc, supply, offset, power and sine benches and the model's modulator runs start each run from its operating point at its own input and supply, with ngspice's `alter` between runs. While that operating point is found, P is held at a fifth of the supply, below the trip point at every corner, the analog supply behind the power-down header at vdda, and y is given its low state as a first guess; P and the supply are let go at the start. The supply bench sets vdd for each run with `alterparam` and `reset`, because `alter` does not move the `.ic`. Left free, the operating point was often one of the oscillator's latched states, and held near the trip point it often failed to converge. A run whose log shows ngspice's transient start ("Transient op started") in place of an operating point is refused by the posts. From the operating point, only the bias lines' settling to the oscillator's kicks is left, with a time constant near 60 µs, so the windows start 60 to 70 µs after each start. The power-down bench holds the supply behind the header at 0 V while its operating point is found (`benches/held_off.spice`), because found free at slow it turned on small changes of the netlist; the wake bench finds its operating point with en low unaided.

| Bench | What it runs | Figures |
|---|---|---|
| `power` | one modulator at zero input, supply currents over whole periods from 70 to 150 us | total_nw, vdda_nw, vddd_nw |
| `dc` | runs at 0, +75 and -75 mV, each window 70 to 200 us | f0_khz, u_pos, u_neg, u_zero, drift |
| `supply` | runs at zero input with vdda at 0.36 and 0.44 V, and with 25 mV at 0.44 V for the gain, each held at its own supply, each window 70 to 150 us | shift_mv, gain_per_v, drift |
| `offset` | runs at zero input and at 25 mV, each window 60 to 130 us, 30 fixed-seed mismatch samples | offset_mv |
| `startup` | both supplies ramped from 0 in 10 µs | two_periods_us |
| `sine` | 50 mVpp differential at 2 kHz from the operating point, one cycle from 250 µs, each period's duty at its mid-time | sndr_db |
| `powerdown` | en low from the operating point, supply currents from 20 to 40 us; then vdda ramped from 0 in 10 µs with en low, currents 40 to 60 us after the ramp | off_nw, off_vdda_nw, off_vddd_nw, ramp_edges, ramp_off_nw, ramp_peak_na, rail levels |
| `wake` | en low from the operating point (a long off), en up at 20 µs; from 340 µs a flip-flop clocked by dout, delayed 2 µs, takes en down in the middle of a high phase | two_periods_us, off_edges, fall_edges, fall_high, fall_off_nw |
| `wake_order` | vddd and en ramped from 0 in 10 µs, then vdda from 10 µs in 10 µs | two_periods_us from the vdda ramp |
| `wake_any` | a long off and offs of 1, 5, 25 and 100 us in one run, en from a PWL; each wake has 210 us before the next off, and the settled period comes from the end of the first wake | wake_any_off_us (the longest), one figure an off |
| `noref` | supplies and en ramped up with nothing at the iref pin | dout's edges, vbp and supply currents; not rows |
| `off_budget` | the blocks with their own sense sources, en low | off power of each block, not rows |
| `ota_replica` | OTA with its output at the trip point, 50 pA stepped into the pair gates 5 ms after the operating point, up and back down | step, overshoot, 1 % settling; not rows |
| `ota_op`, `ota_gm`, `ota_noise` | OTA operating point and settling, Gm curve, `.noise` in 0.5 to 30 Hz | block figures, not rows |
| `ota_noise_devices` | the OTA's `.noise` split by device group, on the schematic alone (`--schematic`), because an extraction renumbers the devices | block figures, not rows |
| `ota_distortion` | OTA with its output held at the trip point, a 25 mV amplitude differential sine at 2 kHz, harmonics of io over the last two of four cycles | block figures, not rows |
| `ipath_noise` | source held on and sink, drains at the trip point, `.noise` of the duty current, input-referred through the OTA's gm | block figures, not rows |
| `core_delay` | core with P loaded as by the OTA | trip point, tau1, tau2, H, f0, slopes; row `core_f0` of `signoff/core.toml` |
| `levelshifter`, `levelshifter_stress` | level shifter driven by the oscillator's inverters; the stress bench runs 100 periods | static current, energy per edge, skew |
| `macro` (`signoff/asdm.toml`) | the extracted macro alone at zero input, from its operating point, window 70 to 200 us | f0_khz (row `macro_f0`) |
| `coupling` (`signoff/asdm.toml`) | reads the extracted macro's capacitors from `$SIGNOFF_NETLIST` | p_async_ff, bias_switching_ff, bias_loop_ff and every budgeted pair |
| `ota_block` (`signoff/ota.toml`) | the extracted OTA alone, gm at zero input from a 1 Hz small signal after a 20 ms transient start | ota_gm_zero row |
| `biasmirror_op` (`signoff/biasmirror.toml`) | the extracted bias mirror at 5 nA with the core and level shifter on vbn and vbp; a copy of the sink's stack on vbn | vbn_sink row |
| `enable_drop` (`signoff/enable.toml`) | the extracted enable switch, en high, 0.2 uA drawn from vdda_on | header_drop row |
| `model` | the block benches above and the modulator at -75, 0 and +75 mV at its corner, then the model | sndr_db, sndr_full_scale_db, duty_error, noise estimates |
| `decimator` | the decimator in Verilator on the model's edges at tt (256 words), and six directed cases with din 1 ps before, at and after a clock edge | failures, words |
| `reset` | the decimator in Icarus, reset at start, for 5 clocks in mid-frame and for 10 ns between clock edges, with din unknown while held; wrong words fail the run | unknowns, failures |
| `flow` | `flow/run.sh`: the stock flow, then each corner timed alone with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |

The row benches use `method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 cshunt=1e-16` with ngspice's default truncation-error control and a 100 ns step. At tt, from the operating point, each period's duty agreed within 2e-4 with `trtol=1` and a 20 ns step, which took 1.8 times as many Newton iterations (see `doc/failures.md`). `signoff/core.toml` keeps `trtol=1` for the core bench, whose step limit is 20 ns. The `startup`, `wake` and `wake_any` benches run with `trtol=1` and a 50 ns step, because on the extracted macro at slow the row benches' settings stopped with "timestep too small" at edges of dout and y, and the `dc` bench runs with `trtol=1`, because the planted fault with swapped OTA inputs stopped the same way at slow. The sine bench runs at 2 kHz rather than inside the signal band, to keep CI within its time; each cycle still holds about 40 output periods, and the OTA's second harmonic, which grows with frequency, is larger there than in the band.

Minutes of each bench in `.ci/run` on a clean clone of commit 9b204db, summed over its runs, each run one ngspice thread on the extracted macro with its fingers merged, with twelve runs sharing the 8 cores (from each run folder's file times, so a run that waited for a core counts its wait):

| Bench | Runs | Minutes in all | Minutes a run |
|---|---|---|---|
| `offset` | 30 | 68.1 | 1.9 to 2.9 |
| `wake_any` | 3 | 32.0 | 7.2 to 12.8 |
| `model` | 3 corners, 10 simulations each | 31.6 | 10.1 to 11.0 a corner |
| `dc` | 3 | 22.5 | 6.3 to 9.2 |
| `wake` | 3 | 17.5 | 4.9 to 6.6 |
| `sine` | 3 | 14.2 | 4.1 to 5.2 |
| `supply` | 3 | 13.2 | 3.7 to 5.1 |
| `startup` | 3 | 12.0 | 3.2 to 4.4 |
| `flow` | 1 | 8.5 | |
| `wake_order` | 3 | 6.7 | 1.8 to 2.5 |
| `power` | 1 | 1.8 | |
| `powerdown` | 3 | 0.3 | 0.1 |
| `decimator`, `reset` | 1 each | 0.4 | |
| fault `narrow_tail` (model) | 3 corners | 9.2 | |
| fault `swapped_ota_inputs` (dc) | 3 | 11.3 | |
| fault `header_gate_on_en` (powerdown) | 3 | 0.3 | |
| fault `one_flop_synchroniser` (decimator) | 1 | 0.3 | |

With the fingers split as Magic extracts them, one dc run at tt took 4.5 minutes against 2.3 merged, alone on the machine (`signoff sim signoff/ligasdm.toml dc --corner tt`), and 2.2 minutes on the design of commit a7f096d, where only the core was drawn. The drawn blocks' and the macro's configurations run one after another on one thread beside the modulator's benches; in that run their checks and rows took 5 (core), 9 (asdm, which stops at the Magic netlist's macro bench and the coupling bench), 7 (ota) and under 1 minute each (biasmirror, enable, levelshifter). The `dc` bench runs with `trtol=1` since commit f7a9945; with the default, its runs took 3.3 to 5.3 minutes in the CI run of commit e0b0604.

`.ci/run` on a clean clone of commit 9b204db took 31.6 minutes with exit status 0, and on commit be6b812, which changes only documents and a comment, 30.4 minutes with exit status 0 and the same figures, within the 45-minute aim. On commit e0b0604 it took 26 minutes, on commit d9404ba 27.3 minutes with exit status 0 and the same figures, and on commit 81ab554 27.1 minutes with exit status 0 and the same figures, within the 45-minute aim. Commit 43c5790 failed there because its header fault's patch no longer applied, and commit c75a266 in the project's CI and in a run here because two planted faults' layout builds raced in the kit's PCell library (`doc/failures.md`); on commit 98d4abb, which fixes that race, it took 30.3 minutes with exit status 0 and the same figures, beside other work on the machine, and on commit 2135d88, alone on the machine, 28.0 minutes with exit status 0 and the same figures. `make test` ends with each signoff run's verdict, exit status and failed items. Earlier runs with only the core drawn took 24.0 to 24.8 minutes (commits 8993677 to 4d1d7ff).

## Documents

- `doc/datasheet.md`: pins, operating conditions, every row at the three corners, curves, and what changed from the 0.25 V original.
- `doc/design_review.rst`: the findings of the plan's review, with the fix and the bench that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
