# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic simulation unless stated.

## Oscillator and bias

**INV1 starved inverter with a dead zone.** The first cut of INV1's first stage was an inverter whose pMOS and nMOS were both driven from P and both starved at IREF. Near the trip point both inner devices could carry more than IREF, so n1 was set by the mismatch of the two starving currents and moved with a gain of about 7. P overshot its trip point by 50 to 60 mV and f0 was 45 to 50 kHz at tt. A pMOS driven from P also loses about 30 times its current at slow. Fix: the first stage is an nMOS trip device against an IREF-referenced pMOS pull-up, so the current that moves n1 is IREF (exp(d/nUT) - 1) at every corner.

**Trip point that follows the nMOS threshold.** The trip point of that stage is VGS of the trip device at its pull-up current, 0.24, 0.17 and 0.12 V at slow, tt and fast, not vdda/2. No single device size fits the headroom of both ends, so the device was chosen for the slow corner's pMOS-side headroom, and the OTA's output mirror was built to sit at the same level.

**Steering to a dump node.** Steering the IREF source and sink between P and dump nodes needed switches that conduct with 0.1 V of gate drive at slow and stay off at fast. nMOS switches of W/L 40 leaked several nA at fast once the dump node sagged, and pMOS switches could not pass IREF at slow. Fix: no steering. A source of 2 IREF is switched in its source leg and a sink of IREF is always on.

**Switched 40 um sink.** Switching the sink in its source leg dumped its channel charge into P at every edge. In weak inversion a 40 um nMOS has a transit time near 2 us and holds about 5 fC at IREF, so K chattered at fast. Fix: the sink is never switched; only the pMOS source at L = 2 um (transit time of a few ns) is.

**Trip device coupling.** The 40 um2 trip device coupled P's hysteresis step into its drain and lifted n1 by 50 mV against the regeneration, and K chattered at tt and fast. Fix: a cascode with its gate at vdda, and a trip device of a quarter of the area (1 um / 10 um).

**Second stage at slow and at fast.** A ratioed inverter as INV1's second stage took 1 us at slow, because its pMOS has 0.2 V of drive while n1 passes the trip point. A first replacement with a 0.15 um / 2 um trip device leaked more than its pull-up at fast with n1 near 0 V, and the chain stuck. Fix: the second stage has the first stage's structure with a 0.15 um / 3 um trip device and a 2 IREF pull-up.

**Switch drop in the source leg.** The pMOS switch in the source leg dropped 3 mV at slow, which cut the source current by 9 % in weak inversion, and IA/IB fell to 0.78. Fix: the same switch, at the same current density, sits always on in the source legs of the bias mirror's diode and of its vbn branch.

**Off source leaking at fast.** A single off pMOS switch of W/L 8 leaked 0.5 nA into P at fast. Fix: a stack of two.

**Charge left on P by the source leg.** With the switch off, node as floated and the source discharged its 12 fF into P, about 2 fC per period. That charge arrives once a period, so it varies with u squared, and the sine bench at tt gave -44 dBc of second harmonic and 43.7 dB SNDR. Fix: a pull-down gated by y drives as to vss while the source is off.

**Gate charge of the switched source on vbp.** Once node as swung the full supply, the source's 40 um2 of gate coupled a 3 mV step onto vbp at each edge, which recovered over microseconds and moved every vbp copy by about 10 %. The sine bench at tt gave 49.9 dB. Fix: a dummy of 0.4 times the source's size, whose channel node is driven the other way by yb, returns the charge; vbp's mean in the two phases then differs by 0.3 mV instead of 2.5 mV, and the second harmonic fell to -67.5 dBc.

**Models out of range.** The first cuts used nMOS up to L = 120 um, but the kit's models hold for L of 0.13 to 10 um and W up to 10 um a finger. Fix: long devices are series stacks of L = 10 um devices, and the OTA was resized for the stacks, whose VGS differs from that of the single long device.

**Operating point of four cores.** A `.dc` sweep over four cores in one deck hung in gmin stepping. Fix: the core bench finds the trip point on a 1 mV/us transient ramp.

## OTA

**Pair out of saturation.** Loads of 3 um / 150 um left the pair 33 mV at fast and gm at 17.7 nS, because the pair's VSG falls more between corners than a narrow long nMOS load's VGS. Fix: wider loads whose VGS falls further.

**Systematic output current at fast.** The pMOS output mirror's diode sat at 3 UT at fast while its copy sat at 0.32 V, so io at zero input was +0.54 nA and u_neg was 0.28. Fix: both output currents pass through the same mirror chain, with a sink diode whose VGS equals the trip point at every corner. io at zero input is now below 0.03 nA.

**Gate leakage at fast.** At 70 C the nMOS gates leak about 0.15 pA/um2, and a sink mirror of 800 um2 stacks took 0.22 nA from the return current. Fix: 120 um2 stacks.

**Slow start-up.** Without help, |io| stayed above IREF/2 until 266 us at slow. Fix: MIM capacitors that lift the load gates and hold the mirror gates low during the supply ramp.

**Depth at fast.** With a 2 IREF tail, u at 75 mV in the whole modulator was 0.30 at fast, under the 0.35 limit, because gm falls as 1/T. Attempt: a 2.5 IREF tail, which gave 0.40 and 0.38 at fast and 0.56 and 0.54 at tt, but the slow corner then saturates near 0.85 to 0.9. Depth at slow stays open.

**Free-running frequency at the crossings.** With C1 = C2 of seven units, f0 at fast was 117.8 kHz. Attempt: eight units each. The crossings still give 121.0 kHz for the core alone at ff, 0.36 V, 70 C with best-case passives, so the array must grow a few percent more; that case stays open.

## Level shifter

**Leakage from vddd at fast.** Single off nMOS leaked 3 to 10 nA with 1.32 V across them at 70 C, and the Wilson loop multiplied it. Fix: stacks of four on the inputs, stacked 0.13 um devices elsewhere, and a mirror ratio of 1.

**Skew at slow.** The rise of dout started one inverter later than the fall, giving +33 to +200 ns of skew at slow. Fix: a mirror ratio of 1, feedback from dout that holds the inner node until y falls, and a narrower yb stack.

**Feedback from dout.** A pair of nMOS gated by dout held the inner node after each rise. Together with the Wilson loop it formed a stiff regenerative loop at a slowly moving node, and ngspice stopped with "timestep too small" in about one run in three. A stress bench of the level shifter alone at slow stopped after 436 us with it and ran 1 ms without it. Fix: the pair is removed. The rise-minus-fall delay at slow grew to 89 ns, which stays open.

## Simulation

**Timestep too small.** Whole-modulator transients stopped with "timestep too small" at level-shifter edges, and at power-up when the bench sank 5 nA from an unpowered pin (iref went to -1.3 V). The failures moved between nodes and between runs, and solver options alone did not remove them. Fix: the bench's IREF ramps with the supplies, vbp and vbn are decoupled at the oscillator, and every simulation uses `abstol=1e-14 chgtol=1e-16 cshunt=1e-16`, because the circuit's currents are nanoamps and its switched charges femtocoulombs. With those settings and the dout feedback of the level shifter removed, most runs end, but 3 of 30 mismatch samples and one run each of startup and dc at fast still stop, which stays open.

**Settling before the windows.** The OTA's mirror nodes settle with a time constant near 30 us. Decoded from 150 us after power-up, the sine's first periods were still moving and cost about 10 dB, and the supply bench's first windows read a shift of 122 mV. Fix: the sine's cycle starts at 250 us, the dc and offset windows start later, and each supply-bench window starts 70 us after an input step and 140 us after the supply step.
