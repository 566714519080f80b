Design review
=============

The plan was read against the specification before design work began, by working concrete cases through it. Each finding below showed a failing case. This table keeps what was found, what was changed, and which bench or test now covers it. A later part that is not built yet is named as such, and its case stands in ``signoff/pending``.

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
     - The design takes the duty cycle as IA/(IA+IB) plus switching errors, and the tail is set from the measured u. The model that follows the charge on P edge by edge is not built yet.
     - ``dc`` rows (u at ±75 mV); the model and its unit tests are not built yet.
   * - R4
     - A level shifter whose internal node is charged by nanoamps lingers at mid-rail, which costs 15 to 200 nW in the 1.2 V inverter and moves the duty cycle with vddd.
     - Blocker
     - The vbn limit sits only in the static pull-down paths; Wilson feedback, assist paths and feedback from dout make the internal node snap over.
     - ``levelshifter`` block bench (static current, energy per edge, skew); ``power`` and ``supply`` rows.
   * - R5
     - A 61.035 156 25 ns clock has no exact Verilog time, so a bit-exact decimator bench drifts from the model by 108 ns a frame.
     - Major
     - Not built yet. The bench and the model will count on one integer period of 61 035 ps, with every model edge half a picosecond off that grid.
     - Decimator bench, not built yet.
   * - R6
     - An OTA sized only for offset has 58 uV rms of flicker noise in 0.5 to 30 Hz, which leaves 49 dB before the decimator's own residual.
     - Blocker
     - The OTA has about 3600 um2 of gate. Its ``.noise`` estimate (schematic, OTA alone) is 38 to 57 uV rms at slow, tt and fast, above the 30 uV budget, because the matched output mirrors add thermal noise; it is listed in ``signoff/pending``.
     - ``ota_noise`` block bench; ``sndr`` row with the model, not built yet.
   * - R7
     - Noise-sized mirror nodes of 1.5 to 5.6 pF, charged by 5 nA, take 60 to 290 us to settle, so two periods may not finish within 200 us.
     - Major
     - MIM capacitors lift the OTA's load gates and hold its mirror gates low during the supply ramp; they draw no static current.
     - ``startup`` row at every corner; ``ota_op`` prints the time at which io settles.
   * - R8
     - The period varies with u squared, so decoding the duty on a uniform time base gives about -50 dB of third harmonic.
     - Minor
     - Each period's duty is stamped at its own mid-time before the sine is fitted.
     - ``tests/test_measure.py``: on a synthetic edge train the uniform decode gives 48.8 dB and the mid-time decode 83.9 dB.
   * - S1
     - The noise of the IREF source, sink and vbn branch is missing from the noise budget and from the model; four such devices of 53 um2 add about 30 uV rms in band, and SNDR falls to 49.9 dB.
     - Major
     - Still open. In this design the switched source carries 2 IREF, so its noise counts twice. It will be estimated from ``.noise`` at each corner and entered in the model, which is not built yet.
     - Listed in ``signoff/pending``.
   * - S2
     - Charge left on P at each switching moves the duty by q f0 (1 - u squared), which gives second harmonic that the model omits, and SNDR falls to 49.7 dB with every row met.
     - Major
     - Seen in the schematic sine bench: about 2 fC per period from the source leg's floating node gave -44 dBc of second harmonic and 43.7 dB at tt. The source leg is now driven to vss while the source is off, and a dummy returns its gate charge to vbp; the same bench then gave -67.5 dBc and 59.7 dB.
     - ``sine`` rows at every corner; the model, when built, will take the remaining charge from the core bench.
   * - S3
     - The crossings omit fast silicon at low supply with low capacitance, where 2 C3 VDDA / IREF is smallest and f0 can pass 120 kHz.
     - Major
     - Still open. ``make crossings`` runs the core bench at ss and ff with both supply ends, both temperature ends and both passive extremes, and at sf and fs. The core alone (schematic) gives 121.0 kHz at ff, 0.36 V, 70 C with best-case passives, and 68.7 to 107.3 kHz at the other 23 crossings, so the array must grow by a few percent without taking the slow corner under 60 kHz.
     - ``make crossings`` (``sizing/crossings.toml``, row ``f0_core``); listed in ``signoff/pending``.
