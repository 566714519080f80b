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

**Switch flicker in the source leg.** With the current path sized for noise, the `ipath_noise` bench at slow put 3.2 pA rms of duty current in 0.5 to 30 Hz, and most of it came from the stacked 4 um / 0.5 um switches in the source leg and its dummies in the bias mirror, not from the source or the sink. At slow their gates have 0.36 V, so they dropped tens of mV, and their flicker then modulated the source's VSG. Fix: one 10 um / 0.5 um switch (and a dummy at the same current density), which drops well under a millivolt. The same bench at slow then gave 1.5 pA.

**vbn diode of another width.** The first noise-sized vbn branch ran 2 IREF into a single stack of 6 um wide devices, to be copied by the sink's 3 um stack at half the current. The sink got 3.4 nA instead of 5 nA at slow (`ipath_noise`), because the narrower devices have a higher threshold. Fix: the vbn diode is two copies of the sink's own stack.

**Reference diode below saturation at fast.** With W/L = 5 the vbp diode sat at VSG = 0.093 V at fast, under 4 UT, so every copy with more VSD gave about 11 % more than IREF (the sink read 5.55 nA). Fix: fingers of 5 um / 10 um, W/L = 2, which put VSG at 0.13 V there.

**Bias line slewing at power-up.** The noise-sized vbp line carries about 4 pF of gate. At power-up it followed the vdda ramp, and IREF then slewed it at 1.2 mV/us, so at slow the modulator did not start until about 250 us. Fix: a start-up kick in the bias mirror that pulls vbp down until a small vbp copy has charged a capacitor. vbp is then within 1 mV of its final value by 100 us at every corner.

**Kick device leakage.** The kick device first had its source at vss. At fast it leaked 1.2 nA from vbp, which raised every copy by 25 % (`ipath_noise` read 13.5 nA for a 10 nA source). Fix: its source is a node that goes to vdda when the kick ends, so its gate sits 0.3 V below both channel ends.

**INV1 delays against f0 at slow.** Schematic f0 at slow was 62.9 kHz, and the ff, 0.36 V, 70 C best-case crossing was 119.7 kHz, because INV1's fall delay at slow (1.8 to 2.4 us) is twice that at fast. Attempts: shorter pull-ups (4 um / 0.3 um) gave 65.0 and 115.4 kHz at slow and fast; a stronger second-stage trip device changed nothing at slow; a trip device and pull-up of twice the width moved the trip point at fast to 77 mV, where the sink lost its headroom and IA/IB became 1.21. Fix: pull-ups of 4 um / 1 um, a C3 of one 5.1 um unit, and the rest of the period left to the delays. Schematic f0 is then 65.1, 90.2 and 101.5 kHz at slow, tt and fast (`core_delay`).

**Wiring on INV1's inner nets.** The first extracted core ran at about 47 kHz at slow and 71.7 kHz at tt (`core_delay` on the extracted core). A track of k ran beside s1n, the trip device's source, with 2.3 fF between them, so each edge of K pushed the trip device's VGS against the transition; n1 and n2, which move in opposite directions, also shared 1.3 fF. Doubling INV1's currents (fingers matched) left the extracted core at 49.6 kHz at slow. Fix: a free track between k and s1n, and no track with n1 beside n2. The couplings are then 0.35 and 0.2 fF.

**Supply shift at slow from the source switch.** The supply bench held the supply behind the header at the corner's vdd while each run's operating point was found, because `alter` does not move an `.ic`, so at slow its 0.44 V run started 80 mV low and was still settling in its 70 to 150 us window, and it read 3.45 mV. Settled, in runs of 2 ms from each supply's own operating point decoded from 1.6 to 2.0 ms, the extracted macro of commit 91f5e6b gave 5.32 mV at slow against the 5 mV limit. Fix of the bench: each run sets vdd with `alterparam` and `reset`, so it is held at its own supply; the bench then read 5.35, 0.94 and 0.56 mV at slow, tt and fast (`signoff sim signoff/ligasdm.toml supply --corner slow,tt,fast`, commit e227945). Cause in the circuit, from copies of the bench's two zero-input runs at slow, 600 us long, with a 0 V source in each branch into P: over a period the switched source delivered 2.80 fC less than its steady current over y's low phase at 0.36 V, and 0.04 fC less at 0.44 V, while the sink, the OTA and the trip device moved by under 0.2 fC. At 0.36 V the source switch (10 um / 0.5 um, VSG of vdda, in weak inversion at ss and 0 C) lifted node as at 75 to 110 nA, and the source came on about 0.45 us after y fell through vdda/2, against 0.07 us at 0.44 V; it went off 0.2 and 0.03 us after y rose. y itself fell slowly through its 0.3 um pull-down, and the switch's gate-drain capacitance held it about 27 mV up while as rose. On the extracted macro with the sizes edited and not redrawn, a 30 um switch with the bias mirror's dummy switches scaled to the same current density gave 3.1 mV, 1 um pull-downs in INV2 as well 2.0 mV, a 20 um switch with them 2.5 mV, a 40 um switch with them 1.65 mV and a 30 um switch with 2 um pull-downs 1.5 mV; a 30 um switch without the dummies scaled read 0.46 mV only because the static mismatch of the switch drops cancelled the timing error. Fix: the switch and the dummy leg's switch are six 5 um / 0.5 um fingers, the bias mirror's dummy switches three and six of the same fingers, and INV2's nMOS 1 um / 0.5 um; the core and bias mirror were redrawn. On the extracted macro the supply bench then read 2.03, 0.24 and 0.25 mV at slow, tt and fast, and 1.96, 0.12 and 0.10 mV from 400 to 600 us in runs of 600 us; at ss, ff, sf and fs with 0 and 70 C it read 0.01 to 1.95 mV. The larger gates on y and yb raised power at tt from 54.2 to 56.0 nW, and the faster turn-on raised f0 from 67.9 to 71.9 kHz at slow and from 106.4 to 108.1 kHz at fast (`dc`), and the core alone to 122.5 kHz at ff, 0.36 V, 70 C with best-case passives (from 120.6).

## OTA

**Pair out of saturation.** Loads of 3 um / 150 um left the pair 33 mV at fast and gm at 17.7 nS, because the pair's VSG falls more between corners than a narrow long nMOS load's VGS. Fix: wider loads whose VGS falls further.

**Systematic output current at fast.** The pMOS output mirror's diode sat at 3 UT at fast while its copy sat at 0.32 V, so io at zero input was +0.54 nA and u_neg was 0.28. Fix: both output currents pass through the same mirror chain, with a sink diode whose VGS equals the trip point at every corner. io at zero input is now below 0.03 nA.

**Gate leakage at fast.** At 70 C the nMOS gates leak about 0.15 pA/um2, and a sink mirror of 800 um2 stacks took 0.22 nA from the return current. Fix: 120 um2 stacks.

**Slow start-up.** Without help, |io| stayed above IREF/2 until 266 us at slow. Fix: MIM capacitors that lift the load gates and hold the mirror gates low during the supply ramp.

**Depth at fast.** With a 2 IREF tail, u at 75 mV in the whole modulator was 0.30 at fast, under the 0.35 limit, because gm falls as 1/T. Attempt: a 2.5 IREF tail, which gave 0.40 and 0.38 at fast and 0.56 and 0.54 at tt, but the slow corner then saturates near 0.85 to 0.9. Depth at slow stays open.

**Free-running frequency at the crossings.** With C1 = C2 of seven units, f0 at fast was 117.8 kHz. Attempt: eight units each. The crossings still give 121.0 kHz for the core alone at ff, 0.36 V, 70 C with best-case passives, so the array must grow a few percent more; that case stays open.

**Pair bias loop with a zero-current state.** The first cut of the pair-gate replica took its current through nMOS copies of the loads, which made a positive loop with a state in which no current flows. At slow the operating point fell into it, with the tail off and u at 0.016. Fix: the replica's sink is a copy of its own vbp finger through an nMOS diode.

**Replica in one wide finger.** A single 30 um replica finger, beyond the 10 um per finger that the models cover, gave a source-bulk voltage that did not change monotonically with width. Fix: fingers of 10 um or less.

**Half-width sink copy.** Halving the sink copy to 3 um wide shifted its threshold against the 6 um diode and left +1.5 nA at zero input. Fix: half the current by doubling the stack's length at the same width.

**Stacked pMOS copies.** A half-size source copy built as a 220 um / 20 um stack left 0.15 nA at zero input at fast, and 1.26 nA with stacked diodes. Fix: pMOS ratios are set by finger count at one length.

**Loads below saturation at fast.** Loads at 1.3 UT of VDS at fast sent 1.4 times the bias current, but not the signal, into the output mirrors, and the noise at fast was 35 uV. Fix: loads at W/L = 1/12, near 2.5 UT at fast.

**Sink diode VGS at fast.** With out only 4 UT above vss at fast, io at zero input follows the sink diode's VGS: +0.08 nA with VGS at the trip point and -0.14 nA 20 mV below it. Fix: W/L = 1/19, with VGS 14 mV under out.

**Mirror gates following the supply ramp.** With the MIM start-up capacitors removed, the pMOS diode gates (about 10 pF each to vdda) followed the ramp up, and the sink gate then charged from the return copy alone. io stayed above IREF/2 until 279 us at slow (`ota_op`), and the whole modulator at slow ran at a duty near 0.97 from 120 to 270 us. Fix: a kick that pulls both diode gates down at power-up, released by a small vbp copy as in the bias mirror. `ota_op` then gave 83 to 137 us.

**Settling against noise area.** With 2200 um2 pMOS diodes and 1200 um2 loads and feeds, the mirror nodes carried about 10 pF each, and io settled to within 0.1 nA of its final value only 270 to 280 us after power-up. Every row bench then needed windows after 300 us. Attempt: half the mirror area gave 175 to 182 us but 33.3 uV of noise at fast. Fix: 0.7 times the area (W and L times 0.84), which gives 216 to 223 us and 26.9, 27.1 and 31.4 uV at slow, tt and fast (`ota_op`, `ota_noise`).

**Output conductance at fast.** The sink copy runs at 2.7 to 5.4 UT of VDS over P's swing at fast, so go there is 8 nS against a 3 nS aim. There is no room for a cascode with out at 0.12 V. It stays open; at fast P's mean sits within a few mV of the trip point, so it costs under 0.03 nA of io.

**Depth at fast with seventeen tail fingers.** With the OTA centred on its own bench (u of 0.44 at fast as io over 5 nA), the whole modulator at fast gave u_neg of 0.354, just above the 0.35 limit, because the sink carries 5.35 nA there and P does not rest exactly at the trip point. Fix: nineteen fingers; the dc bench then gives 0.448 and 0.405 at fast and 0.542 and 0.564 at slow.

**Start-up just over 200 us.** The startup row needs two whole periods within 10 % of the settled period and 0.05 of the settled duty, and the duty settles with the OTA's mirror nodes. Attempts, each with the `startup` bench: the MIM start-up capacitors of the first OTA, kept with the noise-sized OTA, changed `ota_op`'s settling by a few microseconds (141, 106 and 107 us against 142, 101 and 103 us without them); the start-up kicks on vbp and on the OTA's diode gates took the whole modulator at tt from no settled periods before 270 us to 225 us; mirror areas at 0.7 of the noise-sized ones gave 215, 207 and 205 us at slow, tt and fast (extracted core). Half the area gave 201 us at slow and 182 us at tt but 31.5 uV of OTA noise at fast, and was not taken. The fourth change met it: with the mirror paths balanced (see "Second harmonic from unlike mirror paths"), the sink gate no longer lags the source side after the kick, and the bench gives 187, 156 and 151 us at slow, tt and fast (design committed as d1faa10, extracted core).

**Second harmonic from unlike mirror paths.** The p side reaches out through three mirror poles (loadp, mirrorp and the sink gate) and the n side through two, and in weak inversion each pole moves with its signal current. At 2 kHz, with the output held at the trip point, io carried -45, -44 and -46 dBc of second harmonic at slow, tt and fast (`ota_distortion`), and the whole modulator's sine from its operating point gave 43.8 dB at tt with -43.9 dBc of it (`sine`, extracted core). Fix: gate-only devices on mirrorn (as many fingers as its diode) and on loadn (the gate area of its load and feed) slow the n side until its second-order term cancels the p side's. The OTA alone then gives -65, -62 and -75 dBc, the `.noise` estimate moves by under 0.05 uV, and io settles sooner, because both paths now settle alike. Their gate leakage moves io at zero input by -0.011, -0.035 and -0.105 nA at slow, tt and fast, which cancels most of the mirrors' own offset there but doubles it to 0.022 nA at sf, 0.44 V, 70 C. Attempts that fell short, each at tt with `ota_distortion`: a dummy on mirrorn alone (-45.1 dBc at 11 fingers, -47.1 at 22), on loadn alone (-46.8 and -51.0 dBc at 12 and 24 fingers), a sink mirror at half its area (-47.9 dBc, and a noise estimate of 30.1 uV at fast), too much or too little on the n side (-51.7 to -56.8 dBc), and dummies with drain and source on their own gate, whose weak-inversion capacitance is smaller (-50.7 dBc).

## Level shifter

**Leakage from vddd at fast.** Single off nMOS leaked 3 to 10 nA with 1.32 V across them at 70 C, and the Wilson loop multiplied it. Fix: stacks of four on the inputs, stacked 0.13 um devices elsewhere, and a mirror ratio of 1.

**Skew at slow.** The rise of dout started one inverter later than the fall, giving +33 to +200 ns of skew at slow. Fix: a mirror ratio of 1, feedback from dout that holds the inner node until y falls, and a narrower yb stack.

**Feedback from dout.** A pair of nMOS gated by dout held the inner node after each rise. Together with the Wilson loop it formed a stiff regenerative loop at a slowly moving node, and ngspice stopped with "timestep too small" in about one run in three. A stress bench of the level shifter alone at slow stopped after 436 us with it and ran 1 ms without it. Fix: the pair is removed. The rise-minus-fall delay at slow grew to 89 ns, which stays open.

**Skew from the limited Wilson path.** With every pull-down limited to 2 IREF, sense and inner slewed about 0.4 V at 10 to 20 nA, and each edge took 300 to 400 ns at slow; skew there was 109 ns once the vbn stack had twelve devices. Fix: an unlimited input pair, each device with its gate on one input and its source on the other. The Wilson mirror cuts its own current after each edge, so the pair draws no static current, and vbn-limited holders bound the current only while both inputs are low.

**Input inverters stopped by a backward current.** When yb rose while y was still high, the input device on inner conducted backwards from yb into inner, which an assist held at ground, so at slow the input inverters could not lift yb. Fix: no device connects inner to vss; the release device and the holder on inner return to yb.

**Charge stored in long holders.** Four-device 80 um2 vbn stacks tied to sense and inner charged their inner nodes for microseconds after each edge, and the energy per edge at fast rose from 25 to 50 fJ. Fix: single 0.5 um / 10 um holders.

**Rise delay that followed vddd.** The Wilson mirror releases inner only when sense reaches about vddd - 0.75 V, so at slow the skew moved 22 ns between vddd of 1.08 and 1.32 V. Fix: a minimum nMOS gated by sense, with its source on yb, releases inner at its own threshold; the move is now about 3 ns.

**Wide input devices.** Widening the input device on sense to 2 um moved its trigger earlier but slowed yb, and the fall delay at slow grew from 113 to 146 ns. Fix: input devices of 0.35 um / 0.5 um.

## Power-down

**Footers that do not cut.** At ff and 70 C this kit's sg13_lv nMOS passes about 1 nA per um of width at VGS = 0 even at L = 10 um (4.5 nA at 0.5 um, 0.3 nA at 0.13 um), so an nMOS footer with its gate at 0 V leaves nanoamps flowing. A pMOS with its gate 0.9 V above its source passes about 7 pA per um, nearly all of it tunnelling at the drain edge and independent of L. Fix: the analog blocks hang from one pMOS header whose gate swings to vddd, and the level shifter from a pMOS header in the vddd domain.

**Gate current of the enable inverter.** The first enable inverter had sixteen 0.15 um / 10 um nMOS in series to hold its off leakage near 0.1 nA. With en high their 24 um2 of gate sat at 1.2 V over an inverted channel, and the power bench at tt read 27.3 nW from vddd instead of 3.3 (`signoff sim signoff/ligasdm.toml power --corner tt`, 72.6 nW in all). An nMOS in that state draws about 0.45 nA per um2 of gate at tt and 3.8 nA at ff and 70 C. Fix: four minimum nMOS in series (40 pA off at 1.32 V, about 10 pA of gate current on), and every other nMOS whose gate takes vddd levels (the pin switch and shunt, the kick arming switches and the dout clamp) is minimum size. The power bench then read 49.07 nW at tt.

**Pin pulled below ground.** With the pin switch open, the bench's 5 nA sink pulled the iref pin down until a junction clamped it near -0.5 V, which left the pin switch with 1.8 V across its gate and lost the wake bench at fast to "timestep too small" as en rose. Fix: a minimum nMOS shunt, gated by enb, feeds the reference from vss while the modulator is off, and the pin rests at 0 V.

**en stepped by `alter` in a paused run.** The wake bench first moved en by stopping the transient at a chosen time or edge, changing the source with `alter` (a DC value, then a new PWL) and resuming. At fast and slow ngspice then stopped with "timestep too small, trouble with node en" at the edge, while the same edge from a PWL given at the start ran through. Fix: en comes from the bench's own logic on the flip-flop's supply, a PWL for the wake and a flip-flop clocked by dout that takes en down in the middle of a high phase once armed.

**Slow clock into the bench's flip-flop.** Clocked by dout through a 2 us RC alone, the flip-flop took D while its clock decayed and dropped en 0.6 us after dout fell, with dout already low (`wake` at fast, `fall_edges` 0). Fix: two inverters square the delayed clock.

**Operating point with vddd up and vdda down.** The first bench of en rising before vdda held vddd and en at their level from the start, and at tt the operating point, with the level shifter's inputs at 0 V, fell back on a transient start. With vddd and en ramped first and vdda 10 us later, the run at fast stopped with "timestep too small" in that gap. Fix: vddd and en ramp up in the first 10 us, and vdda ramps from 10 us, once they are up.

**Planted fault lost to the operating point at slow.** In the CI run of commit 699d4cc the planted fault `header_gate_on_en` made the power-down bench's operating point at slow fall back on the transient start, so `off_power` had no value there and signoff did not count the fault as caught, although the bench read 1217 and 3382 nW at tt and fast. The same happened to a header ten times too wide and to the level shifter with its header bypassed. With en low, the analog supply sits within a few mV of 0 V on leakage alone at ss and 0 C, and the operating point there turned on small changes of the netlist. Fix: the power-down bench holds that supply at 0 V while its operating point is found (`benches/held_off.spice`); the fault then read 108.7, 1217 and 3382 nW at slow, tt and fast, and the design's off power moved by under 2 %. The wake bench keeps its free operating point, because with the held start its run at slow stopped with "timestep too small" at the fall of en.

**Windows and time-out after the header.** In the CI run of commit 7a4b220 the dc bench at slow found only three whole periods at -75 mV in its 70 to 180 us window, because the header's drop at slow stretched the period there to about 23 us, and the model bench at fast passed its 15-minute time-out while other simulations loaded the machine. Fix: the dc windows end at 200 us, and the model bench may take 30 minutes; the CI run of commit 8993677 then took 7.5 to 8.2 minutes a corner for the model.

**Wake after a short off.** The kicks' capacitors were emptied into the supply behind the header, which fell only by leakage, so after an off of some tens of microseconds the supply had fallen about a third of the way, the capacitors had followed it and stayed above their trip, and neither kick fired at the wake. vbp, held at vss while off, was lifted through the mirrors' gate capacitance as the header closed (322 mV at slow, where it runs at 59 mV) and slewed back on IREF alone. In the `wake_any` bench at slow on the design of commit a7f096d (core extracted, other blocks schematic), the wake took 183.2 us after a long off, 39.2 us after 1 us and 141.7 us after 5 us, and after 25 us off the duty was still 0.52 against 0.49 when the 210 us segment ended, so the bench found no two settled periods. Fix: a minimum nMOS gated by enb empties the analog supply within about a microsecond of en falling (3 mV after 0.5 us at slow), so every off of a microsecond or more wakes as from a long off, with both kicks firing. At slow the wake then took 164 to 184 us over offs of 1, 5, 25 and 100 us and a long off (schematic blocks, core extracted), and 174 to 192 us on the extracted macro in the CI run of commit e0b0604. The nMOS leaks about 0.15 nA from the running supply at fast, and its gate current while off is that of one more minimum device.

**Timestep too small in the wake bench at slow.** With the row benches' settings (100 ns step, trtol=7) the `wake_any` run at slow stopped with "timestep too small, trouble with node xmod.iref" at a rise of dout 28 us after the wake that follows the 25 us off, and with a 50 ns step 160 us after the wake that follows the 100 us off. The same run with a few more nodes saved ran through, so the stop follows the step sequence rather than the circuit. On the extracted macro the `wake` bench at slow stopped the same way, with "trouble with node dout" where en's fall cuts a high phase short. Fix: both wake benches run with a 50 ns step and trtol=1; the other row benches keep their settings.

**Supply shift after the power-down header.** With the power-down devices the supply shift at tt went from 0.16 to 1.47 mV (CI of commit 8993677). One analysis at tt on the design of commit a7f096d (core extracted, other blocks schematic), with the supply bench's three runs lengthened to 400 us and decoded in three windows: held as the row benches hold it, with the supply behind the header at vdda while the operating point is found, the duty at 0.36 and 0.44 V moved by -0.0026 and +0.0036 between the 70 to 150 us window and the 250 to 400 us window, and the shift read 1.47 mV in the first window and 0.19 mV in the last; found free, with only P held, the duty moved by under 0.0005 and the shift read 0.21 and 0.18 mV. Cause: the held supply is let go at the start and falls by the header's drop, and the OTA's mirror nodes take longer than the row benches' 70 us to follow, by an amount that differs between the two supply ends. At tt the shift was a settling error of the bench, and the hold stays, because without it the operating point of some offset samples fell back on the transient start. The supply bench also held its 0.44 V run at the corner's supply, which hid a miss at slow (see "Supply shift at slow from the source switch").

## Macro

**Start-up at slow on the extracted macro.** With every row on the extracted macro, the `startup` bench at slow read 206.3 us against 200 (`signoff sim signoff/ligasdm.toml startup --corner slow`, C3 of one 4.2 um unit). The whole macro ran at 62.4 kHz at slow (`macro`), against 66.0 kHz with only the core drawn, because the OTA's output, the route of P and the drawn level shifter load P, y and yb. A run with the nodes saved showed the bias kick holding vbp near 5 mV until about 70 us, against 59.6 mV running, after which vbp and the OTA's mirror gates settled with a time constant near 30 us; the duty crossed 0.05 of its settled value only in the period starting at 175 us, and the row counts the end of the second whole period after that. Attempt 1: C3 of one 3.8 um unit, 201.3 us (core alone 74.1, 88.5 and 101.2 kHz at slow, tt and fast, `core_delay`). Attempt 2: with that C3, both kick capacitors at 6 um instead of 10 um, so each kick ends sooner, 201.0 us; the kick's length was not what set the settling, and it was not kept. Attempt 3: C3 of one 3.5 um unit, which the SNDR attempts had also tried, 197.6 us; kept. The macro then runs at 106.4 kHz at fast (`dc`), and the core alone reached 119.75 kHz at ff, 0.36 V, 70 C with best-case passives when this C3 was tried before.

**Start-up at slow after the supply fix.** Once the source switch was widened (commit ad7b121), the settled duty at slow rose from 0.481 to 0.497, because the switch's timing error no longer pulled it down, while the start-up transient still approached it from below. In `.ci/run` on a clean clone of commit 861471c the `wake_order` row at slow read 209.0 us against 200: the period that would have ended the count at 195 us came 0.0005 short of the 0.05 band around the settled duty, and the count moved on by one period. `startup` read 196.3 us, and the design before the fix had passed both by 0.0014 of duty at the same period. A copy of the startup run at slow with the OTA's nodes saved showed the kick holding the pMOS diode gates near 50 mV, against 106 mV running, so the kicked return copy drove the sink gate to 272 mV against 221 mV; io then sank 3 to 7.5 nA from 70 to 100 us, dout stayed low through one 50 us period (duty 0.06), and io was still -0.6 nA at 160 us. In the same CI run the `sine` bench at slow stopped with "timestep too small" at node inp at 186 us.

Attempt 1: kick devices of 0.3 um / 4 um instead of 1 um / 1 um, so the diode gates are pulled less far (commit cbc1f2d). The 50 us period was gone and `startup`, `wake_order`, `wake` and `wake_any` at slow read 195.9, 194.7, 189.5 and 189.5 us, but the `startup` bench at slow stopped with "timestep too small" at node inp on an edge of y, and it was given the wake benches' 50 ns step and trtol=1. In `.ci/run` of commits 3f2c2d8 and 69c0b2c the operating point failed by every method in one offset sample at tt, in the macro bench at slow and in the `narrow_tail` fault's modulator run at slow, each with "trouble with xmod.xwellp1" in ngspice's transient start; copies of those runs converged with both kick devices at 1 um / 1 um, and with xkickn alone weakened, but not with xkickp weakened at any of 0.3 um / 1 um, 0.5 um / 1 um, 0.5 um / 2 um, 1 um / 2 um or 1 um / 4 um. With xkickn alone weakened, start-up at slow took 206 us. Not kept.

Attempt 2: the kick devices back at 1 um / 1 um, and a third one of the same size that holds the sink gate low while the kick lasts (commit 67bdd23). On copies of the extracted macro's startup and wake_order runs at slow with the device added to the netlist, the duty now rose above its settled value after the kick and came back to it from 0.41, and the rows read 183.8 and 183.3 us; the macro's and the fault's operating points converged by gmin stepping. Kept, with the startup bench's settings of attempt 1.

**Extracted OTA without an operating point at fast.** Split into one instance a finger as Magic extracts it, the OTA alone found no operating point near zero input at fast: Newton, gmin and source stepping failed, and ngspice's 10 us transient start left the pair gates and mirror gates unsettled, so `ota_gm` read gm at zero input as 4.9 nS and `ipath_noise` as 79 nS against 34 nS. A 20 ms transient start fixed it but took 13 of them in one sweep. Fix: every cell runs on Magic's netlist with each device's fingers merged into one instance with its ng (`layout/fingers.py`, signoff's `extracted` key), which holds every capacitance Magic extracted; the OTA then converged at fast in 8.6 s and read 34.4 nS, against 34.2 nS on the schematic. It also halves the macro's MOS count, and a dc run at tt took 2.3 minutes against 4.5 with the fingers split.

**Fault patch broken by a comment.** Rewording the discharge switch's comment in `ip/enable.spice` changed the context lines of `header_gate_on_en.patch`, and `.ci/run` on a clean clone of commit 43c5790 failed because the patch no longer applied. Fix: the patch was made again from the current netlist, and a unit test now dry-runs every patch under `tests/faults/` against the sources.

**Planted faults' builds raced in the kit's PCell library.** The project's CI run of commit c75a266 failed after 29 minutes, where the clean-clone runs of the same netlists and layouts had passed, and a clean-clone run of the same commit here reproduced it: signoff's `faults` check ended in an error for `narrow_tail`, whose `make layout` stopped in `layout/biasmirror.py` with "No such file or directory: '/tmp/bondpad_code_pre.py'" while the other faults' builds ran beside it. The kit's PCell library writes each preprocessed module under a fixed name in the temporary folder and removes it after loading, so two layout scripts that load the library at the same moment remove each other's file. Six processes loading it at once, three times over, failed 7 times in 18. Fix: `layout/kit.py` loads the library with a temporary folder of the process's own; the same 18 loads then all succeeded, every GDS is the same polygon for polygon, and `tests/test_kit.py` loads it from six processes at once.

**vss pieces joined only through the substrate.** The macro's first vss strap was cut where the iref pins come through, and its pieces met only through the blocks' substrate taps; LVS matched, but signoff's check found the bias mirror's vbp tie fed through the substrate alone. Fix: each cut in the strap is bridged on Metal5.

**Loop outputs routed along the sink's gates.** The first routes of y and yb to the level shifter ran on Metal4 over the core's n-row, beside the 126 um of poly of the sink's vbn gates, and the extracted macro coupled 2.5 fF from vbn to y (`coupling`). Fix: y and yb leave the core over its nMOS drain channel, between the vbn gates of the stack and sink rows, which took vbn to y to 1.5 fF; the level shifter's own redraw below took it to 0.74 fF, which still stands in `signoff/pending`.

**Level shifter wiring.** The first drawn level shifter put both holders at the left, so sense and inner carried about 15 fF of wiring each, and its skew at slow was -159 ns against 20 (`levelshifter` on the extraction). Placing the small devices between the holders brought the wiring to about 7 fF and the skew to -15.9 ns. In that layout vbn ran in the gate channel beside the y, yb and dout tracks and coupled 0.742, 0.302 and 0.109 fF to them. Fix: each holder takes vbn on a short poly strap at the middle of its gate from a track above the well rail, with vss shields between the holders and the tracks below; the couplings are then 0.084, 0.044 and 0.062 fF, and the skew at slow -4.9 ns.

**Planted circuit faults on the extracted macro.** The three circuit faults patched only the netlists, which the rows no longer simulate once the blocks are drawn, and the extraction of a patched netlist against an unchanged layout fails LVS. Fix: each fault's build is `make layout`, which redraws the blocks from the patched netlists, so the layout carries the fault too; `swapped_ota_inputs` also swaps the macro's input routes. The OTA's layout script draws the pair as ten fingers a well, and its channels leave no room for the vias between the 1 um fingers of `small_ota_pair`, so that fault was replaced by `narrow_tail`, tail fingers of half width, which moves the model's SNDR through the OTA's gm.

## SNDR margin

The goal beyond the specification is 53 dB in the `sndr` row at every corner. The model bench now prints the SNDR's parts (model, noise estimated from `.noise`). On the circuits of commit 3986555, in `signoff sim signoff/ligasdm.toml model --corner slow,tt,fast`, they were 54.1, 57.2 and 56.8 dB at slow, tt and fast with a linear OTA and no noise (the counting residual and the core's own distortion), 53.3, 55.7 and 55.2 dB without noise, and 54.7, 54.9 and 53.9 dB for the noise alone, which gave 51.3, 52.4 and 51.5 dB in the row. At slow the noiseless part near 54 dB leaves no room for 53 dB with any noise cut alone. In the CI run of commit 8993677, with the power-down pin, the parts are 54.7, 56.8 and 56.9 dB with a linear OTA, 55.8, 56.6 and 57.2 dB without noise and 54.7, 54.9 and 53.9 dB for the noise alone, for 51.3, 52.2 and 51.8 dB in the row. Three attempts were made and recorded. None reached the goal, and none was kept.

**Attempt 1: four times the gate area in the current path.** The switched source became two 80 um / 10 um devices in series, the sink 24 devices of 6 um / 10 um, and the bias mirror's diode and vbn branch the same at the same W/L, with the charge-cancelling dummy scaled to the source's gate; the core was redrawn (515 by 128 um, 2.9 times the area) and passed DRC, LVS and extraction. In `signoff sim` runs of a scratch copy (core extracted, other blocks schematic, model with noise estimated from `.noise`), the current path's noise estimate fell from 18.6 to 12.8 uV at tt (`ipath_noise`), but the stacked source left the core bench's operating point on ngspice's transient start at tt and fast, core f0 at fast fell to 58.0 kHz against 60, the dc bench gave 59.1 kHz at slow, start-up took 210 us at slow against 200, and the model at slow gave 44.5 dB, with 44.5 dB even without noise and -4.7 fC left on P a period against -0.5 fC before; at tt and fast the model bench gave no figure. Cause: with the two-device source, the operating points of the core bench and of the modulator fell back on ngspice's transient start, which neither a larger dummy, a pull-down on the stack's middle node, nodesets nor more iterations made reliable, so the bias lines were still moving through the windows (vbp at tt from 107 to 176 mV over 240 us), and the vbp line's gate went from 5.3 to 13 pF (ac run at tt). The larger source's channel charge, which the comment puts at four times the old 2 fC, was not measured alone. Not kept.

**Attempt 2: a smaller C3 for a higher f0.** C3 went from a 4.2 um to a 3.5 um unit, in `ip/caparray.spice` and `layout/core.py`, on the design with the power-down header. In `signoff sim` runs of a scratch copy, the extracted core gave 77.2, 93.2 and 105.9 kHz at slow, tt and fast (from 69.7, 82.8 and 92.7) and 119.75 kHz at the ff, 0.36 V, 70 C crossing with best-case passives, against 120. The model gave 51.4 dB at slow (53.8 without noise) and 51.6 dB at fast (55.1 without noise), within 0.2 dB of commit 3986555's 51.3 and 51.5 dB, while its frequency error grew to 6.6 % and its duty error at slow to 0.010. Cause: the delays, not C3, set most of the period, so f0 at slow rose only by 11 % while the fastest crossing reached the limit, and the counting residual moves erratically with the period rather than rising with f0. Not kept.

**Attempt 3: twice the gate area in the OTA's mirrors.** Every mirror device of the OTA (loads, feeds, pMOS diodes, return and source copies, sink mirror and the two balance devices) got twice its gate area at the same W/L, the input pair, tail and replica unchanged. In `signoff sim` runs of a scratch copy (OTA schematic, core extracted), the OTA's noise estimate fell from 26.0, 25.9 and 29.5 uV to 23.1, 23.0 and 26.2 uV at slow, tt and fast (`ota_noise`), and the model, with noise estimated from `.noise`, gave 51.75, 52.52 and 51.37 dB (noise 30.6, 29.8 and 33.4 uV; 54.8, 56.3 and 54.4 dB without noise). The OTA's second harmonic at 2 kHz rose to -52.3, -50.9 and -54.1 dBc (`ota_distortion`), because the balance devices no longer cancel the mirror paths' poles at twice the capacitance, its io at zero input at fast to -0.12 nA, and the mirror nodes settled to 0.1 nA of io in 319 us at slow instead of 156. With the 1 um kick devices start-up took 280 us at slow, and with 10 um kick devices the bench's figure passed (182 us) while the duty was still moving through its settled window; the wake bench stopped with "timestep too small" with every kick width tried. Cause: flicker falls only as the square root of area, while the mirror nodes' charge time and the path balance scale with it, and the noise part is not what limits slow. Not kept.

## Simulation

**Timestep too small.** Whole-modulator transients stopped with "timestep too small" at level-shifter edges, and at power-up when the bench sank 5 nA from an unpowered pin (iref went to -1.3 V). The failures moved between nodes and between runs, and solver options alone did not remove them. Fix: the bench's IREF ramps with the supplies, vbp and vbn are decoupled at the oscillator, and every simulation uses `abstol=1e-14 chgtol=1e-16 cshunt=1e-16`, because the circuit's currents are nanoamps and its switched charges femtocoulombs. With those settings and the dout feedback of the level shifter removed, most runs end, but 3 of 30 mismatch samples and one run each of startup and dc at fast still stop, which stays open.

**Operating point of one offset sample after the weaker kick.** In `.ci/run` on a clean clone of commit 3f2c2d8 the offset bench's sample 6 at tt found no operating point: gmin stepping, source stepping and ngspice's transient start all failed, the last with "trouble with xmod.xwellp1" at the first time point, so the row had 29 values and signoff ended in an error. The same sample had converged with the 1 um / 1 um kick. More Newton iterations (`itl1=1000`) did not help. Fix: the held start gives both start-up kicks their running state as a first guess (x at the supply, s low, t at the supply); a copy of the sample's run then found both operating points by gmin stepping.

**Planted faults lost after the sinkgate kick.** In the CI run of commit 67bdd23 every row held, but two planted faults went uncaught because one of their runs gave no value. With the OTA inputs swapped, the dc bench at slow stopped at 73.9 us with "timestep too small" at node inp on an edge of dout, with the row benches' default truncation-error control; a copy of that run went through with trtol=1, with a 50 ns step, or with both. With the narrow tail, the model's +75 mV run at slow found no operating point by any method ("trouble with xmod.xwellp1"), so ngspice ended with an error and the model's retry with dout's first guess, which only caught a transient start, never ran; a copy with that first guess converged by gmin stepping. Fix: the dc bench runs with trtol=1, and the model retries a modulator run whose ngspice ended with an error as well. The swapped fault's dc bench then read u_pos of -0.542, -0.536 and -0.450 at slow, tt and fast (`signoff sim signoff/ligasdm.toml dc --corner slow,tt,fast` on the patched copy), and the narrow tail's SNDR at slow 48.21 dB against 50 (`model --corner slow`).

**Replica bench not at rest at hot crossings.** In `make crossings` the `ota_replica` bench stopped on its own check, with the pair gates still drifting before the step, at ss, 0.44 V, 70 C with worst-case passives and at sf, 0.44 V, 70 C (0.74 % and 25.7 % of the step, commit cbc1f2d), and after the sinkgate kick (commit f7a9945) also at ss, 0.44 V, 70 C with best-case passives and at ff, 0.44 V, 70 C with worst-case passives. In each, the operating point after the trip had failed by gmin stepping and needed source stepping or ngspice's transient start; the solver is free to guess the kick chain's nodes, and the chain has a second state, the kick, which pulls the mirror gates and the sink gate low. Fix: the bench gives the OTA's kick its running state as a first guess, as the modulator's held start does. All 24 crossings then ran, with the pair gates within 0.0084 % of the step at rest (`make crossings CORES=6 CROSSING_BENCHES=ota_replica`).

**Settling before the windows.** The OTA's mirror nodes settle with a time constant near 30 us. Decoded from 150 us after power-up, the sine's first periods were still moving and cost about 10 dB, and the supply bench's first windows read a shift of 122 mV. Fix: the sine's cycle starts at 250 us, the dc and offset windows start later, and each supply-bench window starts 70 us after an input step and 140 us after the supply step.

**Timestep too small at the OTA input.** After the redesign, the dc bench at fast stopped at 242 us (three modulators) and a single modulator stepped through the levels stopped at 537 us, each with "trouble with node inp" at an output edge. The stop was deterministic: with `maxord=2` it came at the same time step. With `trtol=1`, a tighter truncation-error control than the default of 7, the same deck ran to its end, at the cost of about 45 % more time steps. Fix: every simulation uses `trtol=1`; no tolerance was loosened.

**Whole-modulator benches too slow for CI.** The dc bench ran three modulators in one deck, so every device took every time step of all three, and it took 9 to 10 minutes a corner. Fix: one modulator, stepped from 0 to +75 mV to -75 mV, with each window placed after the OTA has settled; the post prints the duty's move between the halves of each window (`drift`).

**Layout: cuts and notches.** The first draws failed the kit's deck three ways. Pairs aligned on the finger's left edge put two Via1 cuts partly on top of each other where pMOS and nMOS differ in L; they are now aligned on the gate centre. The inner strip of a 0.3 um two-device stack was a lone 0.048 um2 piece of Metal1; inner strips under the minimum area are lengthened. A Via1 pad and a Via2 pad sat 0.01 um apart on a 0.3 um track; tracks are now 0.4 um at a 0.65 um pitch.

**Layout: k against p.** On the first draw every Metal5 bottom tab of the array ran down across the k line, and the k and p columns were side by side, so k coupled 12.6 fF into p, about a third of C3. Each tab now stops at its own line, each row's lines run only to the last unit that uses them, and the spine order is k, vss, p, vdda, which leaves 2.2 fF.

**Windows too short for the slow corner.** With windows of 80 to 90 us, the dc bench at slow and tt found only three or four whole periods at 75 mV, where the period grows to 16 us, and the supply bench at slow found four; each post failed for lack of periods. Fix: 100 us windows in the dc bench, and at least four periods in the dc, supply and offset posts. The dc post's check of each window's halves needs only one whole period a half, because at 75 mV at slow a 50 us half held one.

**Trip point keyed on the supply.** The OTA and current-path benches held P's node at a level chosen from the supply alone, which was off by up to 110 mV at the crossings where process or temperature disagree with the supply. A held copy of the whole oscillator swept in DC lost its operating point at its trip point at some crossings. INV1's first stage alone, swept in DC with P's node held where n1 crossed vdda/2, put the trip point 21 mV low at fast, where the OTA then read 0.25 nA at zero input instead of 0.09. Fix: the benches ramp P of a held oscillator at 1 mV/us in a short transient, as the core bench does, and hold P's node where K rises.

**CI time.** With the noise-sized OTA, `trtol=1` and the extracted core, a whole-modulator bench cost about 1 minute of one core per 100 us of simulated time on an idle machine, and every row bench but start-up waited 270 us or more after power-up for the OTA's mirror nodes and the bias lines. `.ci/run` took 88 minutes on 8 cores. Fix: the dc, supply, offset, power and sine benches start each run from its operating point at its own input and supply (ngspice's `alter` between runs), with windows 60 to 70 us after the start; the row benches use the default truncation-error control with a 100 ns time step (see "Truncation-error control"); and the core's checks, most of whose 11 minutes are one thread, run beside the modulator's. `.ci/run` on clean clones then took 31 minutes (commit 39a1729) and 27 minutes (commit 9311012, the same benches). The three sine runs start after the thirty offset samples, and putting them first in the configuration's bench list did not change the order in which signoff started them.

**Sine row lost with the noise-sized OTA.** The first cut gave 59.7 dB at 1 kHz at tt. With the noise-sized OTA the same bench gave 36.1 dB at tt, 51.1 dB at slow and 31.9 dB at fast, and 45.0 dB at tt at 2 kHz. The drift of about 0.005 over the cycle was first put down to the pair-gate loop; a run from the operating point showed the pair gates steady and the duty moving with the bias lines instead, which settle to the oscillator's kicks after power-up. From a held operating point the drift is gone, and what was left at tt, 43.8 dB with -43.9 dBc of second harmonic at 2 kHz, matches the OTA alone. Fix: the bench starts from the operating point, and the OTA's mirror paths are balanced (see the OTA section). It gives 60.8, 62.1 and 59.0 dB at slow, tt and fast (`signoff sim signoff/ligasdm.toml sine --corner slow,tt,fast` of the design committed as d1faa10, extracted core).

**Windows after power-up read u low.** Stepped through 0, +75 and -75 mV after power-up, the dc bench read its windows 130 us after each step, where the duty had not finished its step response, and u at fast read 0.448 and 0.405 (extracted core). Started from the operating point at each level, the same design gives 0.479 and 0.427 (`dc` at fast, extracted core), with the duty moving by under 0.001 between a window's halves. The dc rows now come from runs started at each level.

**Operating point in a latched state or not found.** Left free, the operating point of the whole modulator was often one of the oscillator's latched states, with P 80 to 120 mV above the trip point and the OTA's pair gates and mirror nodes 40 to 50 mV from where they run, which took over 150 us to recover. With P held at half the supply, the operating point often failed to converge, and ngspice then ran its short transient start ("Transient op started"), which left the OTA's nodes as far off. Fix: while the operating point is found, P is held at a fifth of the supply, below the trip point at every corner, and y and dout get their low state as a first guess. Every operating point of the dc and supply benches at the three corners and of the 30 offset samples then converged, and the posts refuse a run whose log shows the transient start.

**Truncation-error control.** `trtol=1` came in for a stop at the OTA's input in the stepped dc deck at fast (see "Timestep too small at the OTA input"). From held operating points the row benches run with the default of 7 and a 100 ns time step: at tt, in a copy of the power deck with the extracted core, the per-period duty of 16 periods from the operating point agreed with `trtol=1` and a 20 ns step to within 2e-4 with 55 % of the Newton iterations, the start-up bench gave 215, 207 and 205 us at slow, tt and fast as with `trtol=1` (before the mirror paths were balanced), and the dc, supply, start-up and sine benches at every corner ran to their ends. `signoff/core.toml` keeps `trtol=1` for the core bench.

**Nodeset on a node that does not exist.** The held start named dout inside the harness (`v(xmod.dout)`), but dout is the harness's port, so the node is the bench's own `dout`, and ngspice ignored that nodeset with a warning; only y had its low state as a first guess. It showed when the planted small OTA pair made the operating point of the model's +75 mV run fall back on a transient start, which the nodeset on `v(dout)` removed. With that nodeset in every row bench, all 82 operating points of the dc, supply, power, sine and offset decks of an earlier CI run converged (each deck shortened to 1 us), but in the CI run of commit 3bd7c53 the planted swapped OTA inputs lost the operating point of the dc bench's zero-input run at tt, so the fault was not caught. Which first guess converges turns on the netlist's node order. Fix: the row benches keep y's nodeset alone, as every CI run before had them, and the model bench runs a refused modulator run once more with dout's nodeset added.

## Model

**A fixed INV1 delay put the period the wrong way round.** The first model held INV1's rise and fall delays from the core bench fixed. In `signoff sim signoff/ligasdm.toml model --corner tt` (model against the extracted core), at tt it gave 55.6 kHz at -75 mV and 62.5 kHz at +75 mV, where the transistors gave 62.1 and 57.4 kHz, because INV1 trips once P is a given overdrive past its trip point and a steeper P reaches it sooner. Fix: each INV1 delay is scaled by the core bench's slope over the slope at that edge, which gave 59.5 and 57.9 kHz on the same run's parameters. The duty is unchanged by either form, since charge balance on P sets it.

**Too few periods at slow.** The model's modulator runs first ended at 130 us, which left one whole period in the window at 75 mV at slow. Fix: they run to 150 us, with the window from 70 us.

**CI time with the model and the decimator.** `.ci/run` of commit 3bd7c53 took 32 minutes. The row benches took 24 minutes, with the model and the flow running beside the three sine runs, and the three planted faults 7.7 minutes, because signoff gives each fault an equal share of the jobs: two each of eight, so the dc bench of the swapped OTA inputs ran its fast corner after the other two. The model bench spent most of its time in the core bench, whose 5 ns step limit tripled its run time: at tt, in the model's deck, a 20 ns limit gave 51 s against 128 s, with every printed figure within 0.05 %, and `core_f0` with `trtol=1` gave 69.7, 82.8 and 92.7 kHz at slow, tt and fast as before (`signoff sim signoff/core.toml core_delay --corner slow,tt,fast`). Fix: the core bench's step limit is 20 ns, and `make test` gives signoff/ligasdm.toml a job count rounded up to a multiple of three (nine on eight cores), so each fault reruns its three corners at once. `.ci/run` of commit 28bd84e then took 30 minutes; with the model two simulations at a time and the flow on two threads, which left the three sine runs more of the machine, commit 22a1c00 took 25. The model's eight records (commit 4e54c6c) brought it to 29.3 minutes, and commit e7d1338, which only lowers the priority of the model and the flow, took 32.8 on a slower machine, and commit 6d867bb, which only shares code inside the model and the logic benches, 33.2: the dc bench at slow, which starts first each time, took 200, 251, 315 and 305 seconds in the four runs. The CI time stood open in `signoff/pending` until the runs came within the 45-minute aim; the clean-clone runs since commit 8993677 took 24.0 to 30.3 minutes (README, "Benches").

**SNDR of one seeded record.** The model first took the SNDR from one record of 512 words with noise seed 1, which gave 53.3, 52.3 and 51.7 dB at tt, slow and fast. The model run again on the parameters that the CI run of commit 22a1c00 wrote, with seeds 1 to 10, gave 51.3 to 53.3, 50.8 to 52.3 and 50.6 to 51.7 dB, with seed 1 the highest at every corner, because the noise power in one record's band is itself a random quantity, and the corners share the seed's sequence. Fix: the row takes the mean spectrum of eight records (seeds 1 to 8), which gives 52.5, 51.5 and 51.2 dB, and the bench prints the least and most SNDR of the single records.
