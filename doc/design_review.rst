Design review
=============

The plan was read against the specification before design work began, by working concrete cases through it. Each finding below showed a failing case. This table keeps what was found, what was changed, and which bench or test now covers it. A later part that is not built yet is named as such, and its case stands in ``signoff/pending``. Rows F1 to F9 come from the review of the first circuit, rows B1 to B5 from the review of the plan's power-down, margin and macro steps, rows G1 to G5 from the review of the design that met every row, rows H1 to H4 from the review of the power-down design, and rows M1 to M5 from the review of the macro and decimator-mode steps (M3 and M4 belong to the decimator-mode step, which is not built yet).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At slow (ss, 0 C, 0.36 V) a 1/1 um pMOS diode needs VSG = 0.32 V at 5 nA, which leaves the nMOS copy feeding it 40 mV, so io at zero input is about -1 nA and the supply step moves it by 20 to 32 mV input-referred.
     - Blocker
     - The OTA's pMOS diodes are sized for VSG near 0.25 V at slow, every copy keeps 4 UT, and both output currents of the OTA pass through matched mirror chains, so the copies sit at the VDS of their diodes.
     - ``ota_op`` at slow (copy VDS); ``dc`` and ``supply`` rows at every corner.
   * - R2
     - A weak first stage of INV1 is too slow at slow (f0 under 60 kHz), and a fast one burns 8 to 16 nW of crowbar current at tt.
     - Blocker
     - The first two stages of INV1 are nMOS trip devices against pull-ups copied from vbp, so the current that moves each stage's output is a multiple of IREF at every corner. A starved inverter with both devices driven from P, as planned, was simulated and rejected (see ``doc/failures.md``).
     - ``core_delay`` at each corner (tau1, tau2, f0); ``f0`` row.
   * - R3
     - The thesis's complete model (section 3.3, equation 3.47) adds a fixed delay to each half period and predicts a compression of u that charge balance on P rules out.
     - Major
     - The design takes the duty cycle as IA/(IA+IB) plus switching errors, and the tail is set from the measured u. The model in ``model/`` follows the charge on P edge by edge, with each path's delays, the charge left on P at switching and the level-shifter skew, and uses no fixed delay per half period.
     - ``dc`` rows (u at ±75 mV); ``model_agreement`` row; ``tests/test_model.py`` (equal delays give (1 + u)/2 within 1e-6, a skew moves the duty by its share of the period, a factor of 2 fails).
   * - R4
     - A level shifter whose internal node is charged by nanoamps lingers at mid-rail, which costs 15 to 200 nW in the 1.2 V inverter and moves the duty cycle with vddd.
     - Blocker
     - The vbn limit sits only in the static pull-down paths; Wilson feedback, assist paths and feedback from dout make the internal node snap over.
     - ``levelshifter`` block bench (static current, energy per edge, skew); ``power`` and ``supply`` rows.
   * - R5
     - A 61.035 156 25 ns clock has no exact Verilog time, so a bit-exact decimator bench drifts from the model by 108 ns a frame.
     - Major
     - The bench and the model count on one integer period of 61 035 ps with the same two-flop latency, and every model edge lies half a picosecond off that grid.
     - ``logic_bench`` row (``benches/decimator_tb.sv``), with directed edges at, and 1 ps either side of, a clock edge; ``tests/test_model.py`` (the model's count against a count at every clock).
   * - R6
     - An OTA sized only for offset has 58 uV rms of flicker noise in 0.5 to 30 Hz, which leaves 49 dB before the decimator's own residual.
     - Blocker
     - The OTA has about 14 000 um2 of gate, and its output copies run at half the pair's current, which lowers the pair side's share of the white noise. Its ``.noise`` estimate (schematic, OTA alone) is 26.0, 25.9 and 29.5 uV rms at slow, tt and fast (see F2).
     - ``ota_noise`` block bench at every corner; ``sndr`` row, whose model fits its noise to the same bench; planted fault ``small_ota_pair``.
   * - R7
     - Noise-sized mirror nodes of 1.5 to 5.6 pF, charged by 5 nA, take 60 to 290 us to settle, so two periods may not finish within 200 us.
     - Major
     - The bias mirror and the OTA each have a start-up kick with no static current: at power-up a capacitor holds a node low while nMOS pull vbp and the OTA's pMOS diode gates down, and a small vbp copy ends the kick once the bias is up. Gate-only devices balance the OTA's two mirror paths, so both settle alike. ``ota_op`` gives |io| under IREF/2 by 84, 69 and 74 us and within 0.1 nA of its final value by 156, 128 and 137 us at slow, tt and fast, and the ``startup`` bench gives 187, 156 and 151 us (``signoff sim`` of the design committed as d1faa10; OTA schematic, core extracted).
     - ``startup`` row at every corner; ``ota_op`` prints ``startup_us`` and ``settle_us``.
   * - R8
     - The period varies with u squared, so decoding the duty on a uniform time base gives about -50 dB of third harmonic.
     - Minor
     - Each period's duty is stamped at its own mid-time before the sine is fitted.
     - ``tests/test_measure.py``: on a synthetic edge train the uniform decode gives 48.8 dB and the mid-time decode 83.9 dB.
   * - S1
     - The noise of the IREF source, sink and vbn branch is missing from the noise budget and from the model; four such devices of 53 um2 add about 30 uV rms in band, and SNDR falls to 49.9 dB.
     - Major
     - The current path is sized for noise (see F1). Its ``.noise`` estimate, input-referred through the OTA's gm at the same corner, is 19.6, 18.6 and 19.8 uV rms at slow, tt and fast. The model takes its noise from the same bench.
     - ``ipath_noise`` block bench at every corner and crossing.
   * - S2
     - Charge left on P at each switching moves the duty by q f0 (1 - u squared), which gives second harmonic that the model omits, and SNDR falls to 49.7 dB with every row met.
     - Major
     - Seen in the schematic sine bench: about 2 fC per period from the source leg's floating node gave -44 dBc of second harmonic and 43.7 dB at tt. The source leg is now driven to vss while the source is off, and a dummy returns its gate charge to vbp; the same bench then gave -67.5 dBc and 59.7 dB.
     - ``sine`` rows at every corner; the model takes the remaining charge from the core bench's phases of y (``sndr`` row).
   * - S3
     - The crossings omit fast silicon at low supply with low capacitance, where 2 C3 VDDA / IREF is smallest and f0 can pass 120 kHz.
     - Major
     - The pMOS of INV1's last stage, the K driver and INV2 are 0.5 um long, where this kit's pMOS passes about the same current per um at ss and ff, and C3 was then chosen on the extracted core (see F8).
     - ``make crossings`` (``sizing/crossings.toml``, row ``f0_core``, on the extracted core).
   * - F1
     - A ``.noise`` run of the current path at tt gives 4.4 pA rms of duty current in 0.5 to 30 Hz, 55 uV at the input, nearly all flicker of the 40 um2 source, sink and vbn branch.
     - Blocker
     - The source is eight 5 um / 10 um fingers (400 um2); the vbn branch carries 2 IREF in eight fingers into two copies of the sink's twelve-device 360 um2 stack; the source's switch is one wide device, because stacked small switches dropped tens of mV at slow and their flicker then dominated. The estimate is 19.6, 18.6 and 19.8 uV at slow, tt and fast. The source's channel charge stays off P (L = 10 um at 2 IREF holds about 2 fC), and the dummy on vbp scales with it.
     - ``ipath_noise`` block bench at every corner and crossing (an estimate from ``.noise``).
   * - F2
     - The OTA's ``.noise`` is 38 to 57 uV against about 30, spread evenly over the devices, and the white floor alone nearly fills the budget.
     - Blocker
     - The pair runs at 4.5 IREF and the output copies take half the mirror current, so the pair side's white noise falls by the square root of two at the same depth; mirror areas are set for noise and settling together. The estimate is 26.0, 25.9 and 29.5 uV at slow, tt and fast, and with the current path 32.6, 31.9 and 35.6 uV in all. The OTA draws 26.6 nW at tt. Gate-only devices that balance its mirror paths for the second harmonic leave the estimate within 0.05 uV.
     - ``ota_noise`` at every corner, with a list by device group.
   * - F3
     - The OTA's u at ±75 mV is 0.76 at slow and 0.49 at fast, a spread of 1.55, and the slow corner also showed an offset of -0.11 in u.
     - Blocker
     - A replica loop lifts the pair gates so that the pair's source-bulk voltage moves less over corners, and the tail is centred on the whole modulator. The ``dc`` bench of commit d1faa10 (extracted core, each level run from its operating point) gives u of 0.544 and 0.568 at slow, 0.546 and 0.538 at tt, and 0.456 and 0.442 at fast, with u at zero input of -0.014, 0.004 and 0.005. The source switch at slow, which dropped tens of mV, is now one wide device with dummies at its current density, and ``ipath_noise`` gives a source-to-sink ratio of 2.003 at slow.
     - ``ota_gm`` at every corner and crossing; ``dc`` rows.
   * - F4
     - dc and startup at fast, and 3 of 30 offset samples, stopped with "timestep too small".
     - Major
     - The stop was deterministic and named the OTA's input node at an output edge, in a dc deck stepped through its levels after power-up; with ``trtol=1`` (a tighter truncation-error control than the default) that deck ran through. The row benches now start from held operating points and use the default of 7 with a 100 ns step, which at tt agreed with ``trtol=1`` and a 20 ns step to within 2e-4 in each period's duty; every row bench at every corner runs to its end, and runs whose operating point fell back on a transient start are refused. The level shifter's regenerative assist is gone (see F9), and a 1.1 ms stress bench of it completes at every corner.
     - Every row bench at every corner; ``levelshifter_stress``.
   * - F5
     - Mirror nodes settling over 30 us made the dc bench take 9 to 10 minutes a corner, and CI 26 minutes before the drawn core.
     - Major
     - The dc, supply, offset, power and sine benches start each run from its operating point at its own input and supply, with P held below the trip point while it is found, so only the bias lines' settling to the oscillator's kicks is left before the windows (60 to 70 us). The row benches use the default truncation-error control with a 100 ns step, and the core's checks run beside the modulator's. The OTA's mirror areas were traded against settling, and both bias and OTA have start-up kicks.
     - CI time: ``.ci/run`` of commit 9311012 on a clean clone took 27 minutes on 8 cores (README).
   * - F6
     - The supply shift is 6.26 mV at tt, because the VSD of every pMOS copy feeding P moves with vdda while its diode's does not.
     - Major
     - The source and the vbn branch are the same 10 um long fingers at the same current density, so a supply step moves both alike; in the OTA the source and return copies see nearly equal VSD. The ``supply`` bench of commit d1faa10 (extracted core) gives 0.16, 2.33 and 0.11 mV at tt, slow and fast.
     - ``supply`` row at every corner; ``ota_gm`` prints the OTA's part.
   * - F7
     - Offset sigma is 7.0 mV from 27 samples.
     - Major
     - The current path is 400 to 720 um2 a device and the OTA's sink mirror 740 to 1480 um2; ``ota_gm`` with 30 samples gave 1.24 mV for the OTA alone before its mirrors were scaled to 0.7 of their area. The ``offset`` row of commit d1faa10 gives a sigma of 2.08 mV from 30 samples, each run from its operating point at zero input and at 25 mV.
     - ``offset`` row, 30 samples.
   * - F8
     - The core alone ran at 121.0 kHz at ff, 0.36 V, 70 C with best-case passives.
     - Major
     - The delay of INV1 and INV2 varied by a factor of 20 between ss and ff because their pMOS were 0.13 um long; at 0.5 um the extracted core gives 69.7, 82.8 and 92.7 kHz at slow, tt and fast, and 105.6 kHz at that crossing.
     - ``core_f0`` row of ``signoff/core.toml``; ``make crossings``.
   * - F9
     - The level shifter's rise-minus-fall delay is 89 ns at slow.
     - Minor
     - An input pair with each gate on one input and its source on the other sets both edges by y, and vbn-limited holders bound the current only while both inputs are low. The ``levelshifter`` bench gives 4.2, 4.3 and 2.8 ns at slow, tt and fast, and at most 11.4 ns over the crossings.
     - ``levelshifter`` block bench at every corner and crossing.
   * - B1
     - With en low while vdda ramps, both start-up kicks fire, because each ends only when a vbp copy charges its capacitor, and the OTA's kick draws up to 1.9 uA. With en rising after a long off, no kick fires and vbp slews on 5 nA for 250 us at slow.
     - Blocker
     - The analog blocks hang from a header that en opens, so nothing can fire while en is low, and a minimum nMOS from each kick capacitor to the collapsed supply empties it while enb is high. Running, both ends of that switch sit at vdda. Each kick fires once as en rises.
     - ``powerdown`` (vdda ramped with en low: ``ramp_edges``, ``ramp_peak_na``, the rail's level) and ``wake`` (two periods after en rises from a long off) at every corner; rows ``off_ramp_quiet``, ``off_ramp_power`` and ``wake``.
   * - B2
     - The iref pin reaches vbp through the isolation resistor, so with vbp pulled to vdda the reference sinks its 5 nA from vdda, 1.8 to 2.2 nW.
     - Blocker
     - A minimum nMOS gated by en opens the pin, outside every mirror's VSG. A shunt of two minimum nMOS, gated by enb, feeds the reference's current from vss while off, because the open pin was pulled below ground and left 1.8 V on the pin switch's gate.
     - ``powerdown`` keeps iref sunk from the pin; row ``off_power``.
   * - B3
     - Gates held at VGS = 0 leak about 3 nW at ff and 70 C. This kit's nMOS passes about 1 nA per um at VGS = 0 there even 10 um long, so footers do not cut either.
     - Blocker
     - pMOS headers whose gates swing to vddd: one for every analog block (40 um, L = 0.3 um) and one for the level shifter, with a minimum nMOS clamp on dout. Every nMOS whose gate takes vddd levels is minimum size, because with its channel on it draws gate current.
     - Row ``off_power`` at every corner; ``off_budget`` prints each block's share at every corner.
   * - B4
     - The plan asked for about 25 uV of noise, which its levers do not reach: the OTA's white noise does not fall with a larger tail, because the depth row caps u, and the current path's white part does not fall with area.
     - Major
     - The goal split is at most 30 uV of noise and at least 57.5 dB without noise at every corner, and the model prints each part. Three attempts at the 53 dB goal are recorded in ``doc/failures.md``; none reached it (see G3).
     - Model bench at every corner (``sndr_linear_db``, ``sndr_counting_db``, ``sndr_noise_db``).
   * - B5
     - A 0.05 fF coupling limit from every switching net to P cannot hold, since k couples through C3 by design, and it guards nothing for nets synchronous with the loop.
     - Major
     - The loop's own nets are judged through f0, the sine and the model on the extracted macro; the 0.05 fF limit stays for nets not synchronous with the loop, kept off P by an obstruction in the abstract.
     - ``signoff/asdm.toml``: row ``p_async`` (0 fF to en, enb, vddd, iref and iref_on on the extracted macro), and the abstract's obstructions over the whole macro on every layer through TopMetal2; the f0, sine and model rows of ``signoff/ligasdm.toml`` run on the extracted macro.
   * - G1
     - On a fresh clone with an empty HOME, ``make`` stopped at once for want of ``build/layout/core.gds``, and neither ``make`` nor ``make test`` installed NumPy, pytest or gdstk.
     - Major
     - One ``requirements.txt``, installed by a ``packages`` target on which ``layout`` and ``unit`` depend; ``typical`` depends on ``layout`` and runs its benches side by side; ``.ci/run`` installs through ``make packages`` and calls ``make test``.
     - ``HOME=$(mktemp -d) make`` on a fresh clone (README, "Using the project"); ``.ci/run``, which calls ``make test`` with an empty HOME.
   * - G2
     - The OTA's pair-gate replica is a feedback loop (the pair gates, about 9 pF, follow the tail through the diode-connected replica), and its stability was not shown.
     - Major
     - A block bench holds the OTA's output at the trip point, waits 5 ms for the pair gates to rest and steps 50 pA into them, up and back down. In ``signoff sim`` of ``ota_replica`` at slow, tt, fast and the 24 crossings (schematic, bias mirror partly before its vbp tie) the response is one pole with no ringing (overshoot at most 0.006 %), steps of 3.0 to 6.8 mV, and 1 % settling in 2.3 to 5.8 ms.
     - ``ota_replica`` at every corner and crossing (``make crossings``).
   * - G3
     - The headline row held by 1.2 dB at fast on a noise estimate, and one record of eight read 50.6 dB.
     - Blocker for the macro
     - The model prints the counting residual with a linear OTA, the noiseless figure and the noise figure, which showed both parts short at slow in the CI run of commit 8993677 (55.8 dB without noise, 54.7 dB with a linear OTA, 54.7 dB from the noise estimate alone, 51.3 dB in all, all from the model). Three attempts at 53 dB were made and recorded (current path at four times the gate area, C3 smaller for f0, OTA mirrors at twice the gate area); none was kept. The goal stays in ``signoff/pending`` with its best figure.
     - Model bench at every corner; ``doc/failures.md``, "SNDR margin".
   * - G4
     - The model's frequency differed from the transistors' by up to 7.9 % at fast and -75 mV, which places the carrier wrongly against the frame.
     - Minor
     - INV1's delay is modelled as a fixed slewing time plus an overdrive over P's slope, split by two more core bench runs with 1.5 nA added to or taken from P. On the circuits of commit 3986555 the error fell to 2.9, 2.3 and 3.2 % at slow, tt and fast; with the power-down header it is 5.9, 2.3 and 4.5 % in the CI run of commit 8993677, and it stands in ``signoff/pending``. Scaling the period over 8 % moves the counting residual erratically by up to 5 dB (``python3 -m model period``), so the period matters.
     - Model bench (``frequency_error``); ``tests/test_model.py``.
   * - G5
     - ``.ci/run`` took 32.8 and 33.2 minutes against the 30-minute aim, and the power-down benches add to it.
     - Minor
     - The README counts the minutes of each bench from the CI run; the offset samples take over a third and the model with its planted-fault rerun a quarter. The job count now gives each of the four planted faults three jobs, so each reruns its corners at once, and ``.ci/run`` of commit 8993677 on a clean clone took 24.6 minutes with the power-down benches added. The offset and model benches themselves were not shortened.
     - README, "Benches".
   * - H1
     - After an off of some tens of microseconds at slow the wake took longer than 200 us, because the analog supply behind the header had fallen only a third of the way, the kicks' capacitors followed it and stayed above their trip, and vbp, lifted as the header closed, slewed back on IREF alone.
     - Major
     - A minimum nMOS gated by enb empties the analog supply within about a microsecond of en falling, so every off wakes as from a long off and both kicks fire. Before the fix the multi-off bench at slow found no two settled periods within 210 us after a 25 us off (``doc/failures.md``, "Wake after a short off").
     - Row ``wake_any_off``: ``wake_any`` at every corner, a long off and offs of 1, 5, 25 and 100 us in one run, on the extracted macro.
   * - H2
     - The supply shift rose from 0.16 to 1.47 mV at tt with the power-down devices.
     - Minor
     - Runs are held at their own supply, which showed 5.3 mV at slow; wider source switches give 2.0 mV (``doc/failures.md``).
     - ``supply`` row at every corner.
   * - H3
     - The model's frequency was off by 5.9 % at slow, possibly because its block benches run without the header's drop.
     - Minor
     - The model's block benches now run on the drawn blocks' extractions. The header's drop accounts for under 2 % at slow (the extracted core alone gave 76.6 kHz at 0.36 V and 75.3 kHz at 0.3567 V); the rest comes from loads on P, y and yb in the macro (the OTA's output, the route of P, the drawn level shifter) that the core bench's estimated loads do not carry. The error stays in ``signoff/pending`` with its figures.
     - Model bench (``frequency_error``) at every corner.
   * - H4
     - ``doc/transfer.png`` showed the model before INV1's delay was split, and the replica loop's crossing runs were made while the bias mirror changed.
     - Minor
     - ``make plots`` (commit a1045f3) and ``make crossings CORES=6`` (commit e0b0604, 168 runs in 10 minutes) were run again on the drawn blocks' extractions; the transfer plot now shows the model with INV1's split delay against the extracted macro, and the crossings table in the README replaces the one from before the power-down devices. Three crossing cases stand in ``signoff/pending``, with figures from ``make crossings`` of commit cbc1f2d: the core alone at 122.5 kHz at ff, 0.36 V, 70 C, the level shifter's skew moving 16.3 ns between supply ends, and the replica bench's rest check at ss and sf, 0.44 V, 70 C, where its operating point does not converge by Newton's method.
     - ``make plots``; ``make crossings`` (outside CI).
   * - M1
     - Magic extracts one instance a finger, which takes the modulator from about 240 to about 470 MOS and doubles the time of every whole-modulator bench.
     - Major
     - A dc run at tt on the extracted macro took 4.5 minutes with the fingers split and 2.3 with them merged (2.2 on the schematic blocks with the core extracted). Every cell signs off on Magic's netlist with each device's fingers merged into one instance with its ng (``layout/fingers.py`` and signoff's ``extracted`` key), never with m; split, the extracted OTA also found no operating point at fast.
     - The README's minutes per bench from the CI run; the ``offset`` row's 30 samples on the merged netlist.
   * - M2
     - One row a mirror makes the OTA about 450 by 145 um, and the macro would pass 0.11 mm2.
     - Major
     - The OTA's mirror rows are folded into two-dimensional common-centroid groups: 213 by 231 um (49 131 um2, against 55 000). Bias mirror 3 918 um2, enable switch 363 um2 and level shifter 821 um2; the macro is 425.5 by 234.6 um (99 840 um2).
     - Each block's area from its own configuration (``signoff run signoff/ota.toml`` and the others); row ``macro_area`` in ``signoff/asdm.toml``.
   * - M5
     - The 0.1 fF rule on vbp fails on the unchanged core (yb to vbp 0.37 fF) and misses its largest couplings.
     - Minor
     - The rule applies to the wiring that the top cell and the other blocks add. Row ``bias_switching`` covers every pair the core does not hold both nets of (0.062 fF, vbn to dout in the level shifter, after its redraw from 0.109 fF); row ``bias_loop`` covers vbp and vbn to y and yb in the whole macro, which the bench cannot split from the core's own part, and it stands in ``signoff/pending`` with its figures.
     - ``coupling`` bench of ``signoff/asdm.toml``; the f0, depth, sine and model rows on the extracted macro.
