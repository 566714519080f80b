* Held start for the row benches that run from an operating point
* While the operating point is found, P is held below the trip point at every corner, with y given its low
* state as a first guess, and P is let go at the start, so the OTA's nodes start at their dc values
* for the run's input. Left free, the operating point was often one of the oscillator's latched states, with
* the OTA's nodes far from where they run, and with P held near the trip point it often failed to converge,
* after which ngspice starts from a short transient that the posts refuse. The bias lines then settle to
* the oscillator's kicks with a time constant near 60 us, which leaves the duty within about 0.002 of its
* final value from 70 us on.
* The analog supply behind the power-down header is held at vdda as well. Left free, the operating point
* fell back on the transient start in 8 of 30 offset samples and in two of the dc bench's three runs at
* tt (with a single-device pin shunt, since stacked); held, in none. Let go at the start, the supply
* falls by the header's drop, microvolts to a few millivolts.
* The start-up kicks of the OTA and the bias mirror are given their running state as a first guess too
* (x charged, s low, t at the supply). Without it, one offset sample at tt found no operating point by any
* method in a trial with weaker kick devices in the OTA.
.ic v(xmod.xdut.p)={0.2*vdd} v(xmod.xdut.vdda_on)={vdd}
.nodeset v(xmod.xdut.y)=0
.nodeset v(xmod.xdut.xota_x)={vdd} v(xmod.xdut.xota_s)=0 v(xmod.xdut.xota_t)={vdd}
.nodeset v(xmod.xdut.xbias_x)={vdd} v(xmod.xdut.xbias_s)=0 v(xmod.xdut.xbias_t)={vdd}
