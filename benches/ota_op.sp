OTA operating point
.include ../ip/ota.spice
.include ../ip/biasmirror.spice
.include ../ip/oscillator.spice


* supplies ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})

* OTA supply current
vsense vdda vdda_ota 0

* bias
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn 0 vdda 0 biasmirror

* inputs
vcm cm 0 0.2
rinp cm inp 100k
rinn cm inn 100k

* oscillator held on a slow ramp of P, for the trip point, on its own supply and bias
* Node P rests where the oscillator's first nMOS trips, found as in ota_gm. The bench's own vdda starts at
* 0 V, so the held oscillator has a steady copy of the supply and the bias mirror.
vheldsupply heldsupply 0 {vdd}
iheld heldref 0 5n
xheldbias heldref heldvbp heldvbn 0 heldsupply 0 biasmirror
vheld held 0 pwl(0 0.05 250u 0.3)
xheld held kheld yheld ybheld heldvbp heldvbn heldsupply 0 oscillator

* output held at the trip point
vout out 0 0.2

xota inp inn out vbp 0 vdda_ota 0 ota

.tran 0.5u 600u
.control

* find this corner's trip point and hold P's node there
tran 0.5u 250u
meas tran trip_time when v(kheld)=v(heldsupply)/2 rise=1
meas tran trip_v find v(held) at=trip_time
let trip_mv = trip_v * 1000
print trip_mv
alter vout dc = trip_v

run

* operating point over the last 50 us
let tail_vsd = (v(vdda) - v(xota.tail)) * 1000
let pair_p_vsd = (v(xota.tail) - v(xota.loadp)) * 1000
let pair_n_vsd = (v(xota.tail) - v(xota.loadn)) * 1000
let load_p_vgs = v(xota.loadp) * 1000
let load_n_vgs = v(xota.loadn) * 1000
let diode_vsg = (v(vdda) - v(xota.mirrorn)) * 1000
let feed_copy_vds = v(xota.mirrorn) * 1000
let sink_diode_vgs = v(xota.sinkgate) * 1000
let sink_copy_vds = v(out) * 1000
let source_copy_vsd = (v(vdda) - v(out)) * 1000
let return_copy_vsd = (v(vdda) - v(xota.sinkgate)) * 1000
let io = i(vout) * 1e9
let supply = i(vsense) * 1e9
let power = i(vsense) * v(vdda) * 1e9
meas tran tail_vsd_mv avg tail_vsd from=550u to=600u
meas tran pair_p_vsd_mv avg pair_p_vsd from=550u to=600u
meas tran pair_n_vsd_mv avg pair_n_vsd from=550u to=600u
meas tran load_p_vgs_mv avg load_p_vgs from=550u to=600u
meas tran load_n_vgs_mv avg load_n_vgs from=550u to=600u
meas tran diode_vsg_mv avg diode_vsg from=550u to=600u
meas tran feed_copy_vds_mv avg feed_copy_vds from=550u to=600u
meas tran sink_diode_vgs_mv avg sink_diode_vgs from=550u to=600u
meas tran sink_copy_vds_mv avg sink_copy_vds from=550u to=600u
meas tran source_copy_vsd_mv avg source_copy_vsd from=550u to=600u
meas tran return_copy_vsd_mv avg return_copy_vsd from=550u to=600u
meas tran io_zero_na avg io from=550u to=600u
meas tran supply_na avg supply from=550u to=600u
meas tran power_nw avg power from=550u to=600u

* time of the last |io| above IREF/2
* A run in which |io| never reaches IREF/2 reports the end of the supply ramp.
let io_high = abs(i(vout)) gt 2.5e-9
let startup_us = vecmax(time * io_high) * 1e6
if startup_us < 10
  let startup_us = 10
end
print startup_us

* time of the last io more than 0.1 nA from its final value
let io_away = abs(i(vout) - io_zero_na * 1e-9) gt 1e-10
let settle_us = vecmax(time * io_away) * 1e6
print settle_us
.endc
.end
