# ligasdm datasheet

ligasdm is an asynchronous sigma-delta modulator for biopotential front ends on IHP SG13G2. It takes a differential input of up to ±75 mV at 0.2 V common mode, runs from a 0.36 to 0.44 V analog supply on about 56 nW, and gives a 1.2 V pulse train near 90 kHz whose duty cycle is (1 + u)/2, with u proportional to the input. A counting decimator in the 1.2 V core, delivered as synthesisable SystemVerilog, turns that train into 16-bit words at 128 S/s. The analog part is hard IP: a bulk-driven OTA integrates the input current onto a capacitor array, and an inverter-chain relaxation oscillator switches the bottom plate of one capacitor and a current source, so the loop needs no comparator.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.2 V common mode | differential input, ±75 mV full scale |
| iref | input | analog | bias current, 5 nA sunk from the pin |
| en | input | vddd | high to run; low to power down |
| dout | output | vddd | modulator output, low while en is low; drive one flip-flop of the core |
| vdda | supply | 0.36 to 0.44 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply, level shifter only |
| vss | ground | | ground and substrate |

The decimator `rtl/decimator.sv` has these ports:

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 16.384 MHz |
| rst_n | input | 1 | reset, asserted low, asynchronous; released inside through two flip-flops |
| din | input | 1 | dout of the modulator, asynchronous |
| word | output | 16 | high clocks of the last frame of 128 000 clocks, halved (0 to 64 000) |
| word_valid | output | 1 | high for one clock when word is loaded, 128 times a second |

## Macro

The hard IP is the macro `asdm`, 425.5 by 234.6 um (99 840 um2), with its layout in `build/layout/asdm.gds` and its abstract in `build/layout/asdm.lef` (both made by `make layout`). Every pin is a Metal4 shape that reaches the macro's edge.

| Pin | Edge | Layer | Pin shape, um |
|---|---|---|---|
| inp | left | Metal4 | x 0 to 3.4, y 170.4 to 171.2 |
| inn | left | Metal4 | x 0 to 3.4, y 222.1 to 222.9 |
| iref | bottom | Metal4 | x 414.0 to 414.8, y 0 to 3.4 |
| en | right | Metal4 | x 422.1 to 425.5, y 11.5 to 12.3 |
| dout | right | Metal4 | x 402.3 to 425.5, y 97.5 to 98.3 |
| vdda | right | Metal4 | x 416.6 to 425.5, y 5.0 to 5.8 |
| vddd | right | Metal4 | x 422.1 to 425.5, y 33.2 to 34.0 |
| vss | bottom | Metal4 | x 0 to 221.4, y 2.2 to 3.8 |

The abstract obstructs the whole macro on Metal1 to TopMetal2: no route of the SoC may cross it, because P, the OTA's mirror nodes and the bias lines lie under every layer. Keep switching nets and any net not synchronous with the modulator away from the left and bottom edges, where the inputs and the iref pin enter.

While en is high and no current flows into the iref pin, dout is not a modulator output: with both supplies and en ramped up and nothing at the pin, dout rose at 189, 233 and 285 us and vdda drew about 27 nA from 200 to 300 us (`signoff sim signoff/ligasdm.toml noref --corner tt`, extracted macro). Start the reference first, or hold en low until it runs.

## Operating conditions

| Quantity | Range | Typical |
|---|---|---|
| vdda | 0.36 to 0.44 V | 0.40 V |
| vddd | 1.08 to 1.32 V | 1.20 V |
| Temperature | 0 to 70 C | 27 C |
| iref | 5 nA | 5 nA |
| en | 0 V (off) or vddd (on), from 1.2 V logic | |
| Input | ±75 mV differential at 0.2 V common mode, through up to 100 kOhm a side | |
| Decimator clock | 16.384 MHz | |

Drive the inputs from sources of up to 100 kOhm with about 1 pF a side, sink iref from a current source of at least 1 GOhm, and load dout with one flip-flop and up to 10 fF of wire, as the benches do. The iref pin sits at vdda less the VSG of the bias mirror's pMOS diode, 64, 179 and 316 mV at slow, tt and fast (`signoff sim signoff/biasmirror.toml biasmirror_op --corner slow,tt,fast` of commit ad7b121 on the extracted bias mirror, which prints that VSG as vbp_mv: 295.5, 220.6 and 123.8 mV at vdda of 0.36, 0.40 and 0.44 V). Your sink must hold its 5 nA down to the lowest of these. IREF sets f0 and the modulation depth, so a sink that loses current there lowers f0 at slow towards the f0 row's 60 kHz. The decimator's first word is valid once a whole frame has passed after reset; the start-up row bounds how long the modulator takes to run after both supplies rise.

## Power-down

Take en low to turn the modulator off between records. While en is low, the analog supply of every block is cut by a pMOS header whose gate swings to vddd, the level shifter's supply by a header of its own, the iref pin is opened and the reference's current is fed from vss, and dout is held low, also with vdda down. Both supplies then draw under 1 nW at every corner. Keep sinking iref while off if the reference must stay up; the pin rests at 0 V. Take en high again to wake the modulator: both start-up kicks are armed while en is low, so they fire once as en rises, and the output runs two full periods within 200 us. You may also raise en with vddd before vdda comes up, or take en low at any time: dout falls once and stays low. While vddd is up and vdda is down with en high, dout is not defined.


## Performance

Each row is held at three corners: tt (0.40 V, 27 C, vddd 1.20 V), slow (ss, 0.36 V, 0 C, worst-case passives, vddd 1.08 V) and fast (ff, 0.44 V, 70 C, best-case passives, vddd 1.32 V). The source column says where a figure comes from. "Extracted macro" means the whole modulator on transistors, extracted from the drawn macro with its routes, each device's fingers merged into one instance. "Model" means the behavioural model of `model/`, whose parameters come from block benches on the drawn blocks' extractions at the same corner in the same command. Every figure comes from `.ci/run` on a clean clone of commit 9b204db, where `signoff run` of `signoff/ligasdm.toml`, `signoff/core.toml` and the four block configurations ended in SIGNOFF PASS. The power-down, wake and macro rows are the project's own, beyond the specification.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Total power, nW | at most 60 | 56.0 |  |  | extracted macro |
| Total power, stretch goal, nW | at most 30 | 56.0 (missed) |  |  | extracted macro |
| f0 at zero input, kHz | 60 to 120 | 90.6 | 71.9 | 108.2 | extracted macro |
| u at +75 mV | 0.35 to 0.65 | 0.546 | 0.529 | 0.453 | extracted macro |
| u at -75 mV, magnitude | 0.35 to 0.65 | 0.536 | 0.542 | 0.450 | extracted macro |
| Input-referred shift for vdda 0.36 to 0.44 V, mV | at most 5 | 0.24 | 2.03 | 0.22 | extracted macro |
| Offset sigma, 30 mismatch samples, mV | at most 5 | 2.08 |  |  | extracted macro |
| Start-up to the second full period, us | at most 200 | 155 | 184 | 148 | extracted macro |
| Sine SNDR, 50 mVpp at 2 kHz, per-period decode, dB | at least 50 | 60.7 | 60.8 | 61.1 | extracted macro |
| SNDR of the words, 50 mVpp at 10 Hz, 0.5 to 30 Hz, dB | at least 50 | 52.3 | 52.4 | 51.6 | model, noise estimated |
| SNDR of the words, 150 mVpp at 10 Hz, stretch goal, dB | at least 40 | 45.7 | 46.3 | 46.8 | model, noise estimated |
| Model duty against transistors at -75, 0 and +75 mV | at most 0.02 | 0.0034 | 0.0108 | 0.0023 | model and extracted macro |
| Decimator words that differ from the model's count | 0 | 0 of 262 |  |  | Verilator testbench |
| Unknown decimator outputs after reset | 0 | 0 |  |  | Icarus testbench |
| Decimator violations after routing | 0 | 0 |  |  | stock OpenROAD flow |
| Decimator setup slack, worst of slow and fast, 5 % derate, ns | at least 0 | 41.8 |  |  | stock OpenROAD flow |
| Decimator hold slack, worst of slow and fast, 5 % derate, ns | at least 0 | 0.126 |  |  | stock OpenROAD flow |
| Core alone, f0, kHz | 60 to 120 | 94.9 | 78.5 | 109.0 | extracted core |
| Power with en low, nW | at most 1 | 0.100 | 0.016 | 0.706 | extracted macro |
| Power after vdda ramps with en low, nW | at most 1 | 0.100 | 0.016 | 0.706 | extracted macro |
| Wake from a long off to the second full period, us | at most 200 | 136 | 179 | 143 | extracted macro |
| Wake after offs of 1, 5, 25 and 100 us and a long off, longest, us | at most 200 | 136 | 179 | 143 | extracted macro |
| Start-up with en and vddd up before vdda, us | at most 200 | 155 | 183 | 148 | extracted macro |
| dout edges while en is low, and while vdda ramps with en low | 0 | 0, 0 | 0, 0 | 0, 0 | extracted macro |
| dout edges within 2 us of en falling in a high phase | exactly 1 | 1 | 1 | 1 | extracted macro |

The power splits into 48.5 nW from vdda and 7.5 nW from vddd at tt. The sine's second harmonic is -66.2, -68.3 and -63.6 dBc and its third -62.1, -61.7 and -65.0 dBc at tt, slow and fast. With en low, nearly all of the remaining current at fast is gate current at the edges of the analog header and of the minimum nMOS whose gates take vddd levels, drawn from vddd. The decimator's rows have no analog corner, and the flow times its routed netlist at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries.

The noise in the model is an estimate: ngspice's devices are silent in transient, so the model adds a seeded noise series whose spectrum is fitted to `.noise` of the OTA and of the current path (switched source, sink and vbn branch) at that corner. The table below splits the model's SNDR into its parts.

| Model figure, at 50 mVpp and 10 Hz unless stated | tt | slow | fast |
|---|---|---|---|
| OTA noise, uV rms in 0.5 to 30 Hz (estimate from `ota_noise`) | 26.1 | 26.4 | 29.6 |
| current-path noise, uV rms (estimate from `ipath_noise`) | 18.5 | 19.6 | 19.7 |
| both, uV rms (estimate) | 32.0 | 32.8 | 35.5 |
| SNDR with a linear OTA and no noise, dB (counting residual and the core's distortion) | 56.7 | 58.7 | 58.1 |
| SNDR without noise, dB (counting residual and distortion) | 57.9 | 57.6 | 57.0 |
| SNDR that the noise estimate alone leaves, dB | 54.8 | 54.6 | 53.9 |
| SNDR with the noise estimate, mean spectrum of eight records, dB (row `sndr`) | 52.3 | 52.4 | 51.6 |
| SNDR of single records, least to most, dB | 51.6 to 53.3 | 51.6 to 53.0 | 50.8 to 52.2 |
| SNDR at 150 mVpp with the noise estimate, dB (row `sndr_stretch`) | 45.7 | 46.3 | 46.8 |

Each record is 4 s of signal with its own noise seed, and the row takes the mean spectrum of eight, because the noise power in one record's band is itself a random quantity. The counting residual moves erratically with the carrier's period: stretching the period over 8 % in the model moved the noiseless figure by up to 5 dB between 1 % steps (`python3 -m model period`). The margin of the `sndr` row is 1.6 dB at its worst corner (fast), and every single record stays above 50.7 dB. The goal of 53 dB at every corner, beyond the specification, is not met; three attempts are recorded in `doc/failures.md`. At slow the model's frequency is 9.3 % above the extracted macro's, because its core bench does not carry the drawn OTA output, routes and level shifter on P, y and yb, so the counting residual there is taken at the wrong carrier frequency.

## Curves

u and the output frequency against a DC input, from the model (lines) and the extracted macro (points), made by `make plots`: `signoff sim signoff/ligasdm.toml model --corner slow,tt,fast` of commit f7a9945, then `python3 -m model.plot`. The circuits and netlists of that commit are those of the CI run above, and the transistor points are the model bench's own runs of the whole modulator.

![u and frequency against the DC input](transfer.png)

The model's duty follows the extracted macro within the model_agreement row at every corner. Its period differs from the macro's by up to 9.3 % at slow (see above). The period does not enter the duty, which charge balance on P sets.

The decimated output spectrum of the model at tt for a 50 mVpp sine at 10 Hz, the mean of eight records of 512 words with a Hann window, from the same run:

![model output spectrum](spectrum.png)

The drawn macro, 425.5 by 234.6 um, with the OTA at the left, the core and the bias mirror under it in the middle, the level shifter at the right of the core and the enable switch at the lower right (`python3 layout/plot.py build/layout/asdm.gds doc/asdm_layout.png 1400`):

![macro layout](asdm_layout.png)

## Decimator

The decimator passes din through two flip-flops, counts the clocks at which the second is high over frames of 128 000 clocks, and at the end of each frame loads the count halved into word and pulses word_valid. The count is a first-order sinc filter of the pulse train, so the carrier's residual and the in-band noise set the SNDR together. Its self-checking bench (`benches/decimator_tb.sv`, bench `decimator`) drives din with the model's edge times at tt and compares every word bit-exactly with the model's own count on the same clock and latency. The bench clock is exactly 61 035 ps, because 61.035 156 25 ns has no exact Verilog time, and every edge that the model writes lies half a picosecond off that grid, so that no edge meets a clock edge.

The flow (`flow/run.sh`, `make flow`) synthesises the decimator with Yosys and takes it through OpenROAD-flow-scripts' stock ihp-sg13g2 platform, repairing at the slow and fast corners. It then times the routed netlist with the flow's parasitics at each corner alone, with the SDC's 5 % derate on cells and nets. din and rst_n are taken as asynchronous: each is bounded to one clock period and has no hold check, and `word` and `word_valid` are given 30 % of the period as output delay. In the CI run of commit e7d1338, synthesis gave 207 cells, 55 of them flip-flops, routing left no violation, the worst setup slack was 41.8 ns (a bit of `word` into its output budget, at slow) and the worst hold slack 0.126 ns (din's synchroniser, at fast). The CI run of commit 8993677 gave the same slacks.

The decimator is not part of the hard IP's power, and neither is the flip-flop that dout drives.

## Changes from the 0.25 V original

ligasdm carries the modulator of *Asynchronous sigma-delta modulator for biomedical applications in a 130 nm digital CMOS process* (doctoral thesis, in Portuguese; title in translation) to SG13G2. That design ran from 0.25 V on 15 nW near 60 kHz and reached 56 dB SNDR in a 30 Hz band for a 150 mVpp single-ended input (section 4.3). The loop is the same: a bulk-driven OTA as Gm-C integrator, and an inverter chain that switches the bottom plate of C3 so that the hysteresis is H = C3·VDDA/(C1+C2+C3). What changed, and why:

| Part | Original | ligasdm | Reason |
|---|---|---|---|
| Supplies | 0.25 V | 0.36 to 0.44 V analog, 1.2 V output | The specification's supply, and an output that the 1.2 V core can read |
| Devices | 130 nm digital CMOS | sg13_lv MOS and cap_cmim, long devices as stacks of L = 10 um | The kit's 1.2 V devices; its models hold for L up to 10 um |
| INV1 | plain inverter chain | two trip stages, each an nMOS trip device against a pull-up copied from vbp, then a K driver | A plain or starved first stage was too slow at slow or burned too much crowbar current at tt, and a starved one had a dead zone; with IREF-referenced pull-ups the delay follows IREF at every corner |
| Current sources | two IREF sources steered to P or to auxiliary loads | a 2 IREF source switched in its source leg against a constant IREF sink | Steering switches leaked at fast and starved at slow with 0.1 V of drive; a switched sink dumped its channel charge into P |
| Level shifter | none | Wilson-mirror level shifter with a cross-driven input pair and vbn-limited holders | dout drives the 1.2 V core, and a current-limited shifter must not linger at mid-rail |
| Noise sizing | unit transistors of 0.4 to 2 um a side (section 4.1) | about 14 000 um2 of gate in the OTA and 400 to 720 um2 a device in the current path | 50 dB at 50 mVpp leaves about 40 uV rms of noise in band, and flicker falls only with gate area |
| Power-down | none | pin `en` with pMOS headers on the analog supply and on the level shifter, a dout clamp and kicks armed by enb | The SoC turns the modulator off between records, and at ff and 70 C only cut paths keep it under 1 nW |
| Decimator | output sampled at 25 MHz by the test set-up | counting decimator in SystemVerilog, 16-bit words at 128 S/s | The SoC needs words, and a count of high clocks is the simplest filter for a duty-cycle code |

The thesis's complete model (section 3.3) adds a fixed delay to each half period and so predicts a compression of u. Charge balance on P rules that out, because P returns to the same voltage each period whatever the loop delays, and the model of `model/` follows the charge on P edge by edge instead.
