OTA replica loop step
.include ../ip/ota.spice
.include ../ip/biasmirror.spice
.include ../ip/oscillator.spice

* supplies
vdda vdda 0 {vdd}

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
* The held oscillator trips again during the step run, so it must not share vbp with the OTA.
vheldsupply heldsupply 0 {vdd}
iheld heldref 0 5n
xheldbias heldref heldvbp heldvbn 0 heldsupply 0 biasmirror
vheld held 0 pwl(0 0.05 250u 0.3)
xheld held kheld yheld ybheld heldvbp heldvbn heldsupply 0 oscillator

* output held at the trip point
vout out 0 0.2

* 50 pA into the pair gates, 4 % of the replica's IREF/4, up at 5 ms and down at 17 ms
* The step waits 5 ms because the pair gates still moved by 0.35 mV from the operating point at sf, 0.36 V
* and 70 C, which is 6 % of the step, with about the loop's own time constant.
istep 0 xota.pg pwl(0 0 5m 0 5.005m 50p 17m 50p 17.005m 0)

xota inp inn out vbp 0 vdda 0 ota
* The OTA's start-up kick is given its running state as a first guess (x charged, s low, t at the
* supply), as in the modulator's held start. Without it, at four 0.44 V, 70 C crossings the operating
* point after the trip needed source stepping or the transient start, and the pair gates still drifted
* before the step.
.nodeset v(xota.x)={vdd} v(xota.s)=0 v(xota.t)={vdd}

.control
save kheld held heldsupply xota.pg

* find this corner's trip point and hold the output there
let trip_time = 0
tran 0.5u 250u
meas tran trip_time when v(kheld)=v(heldsupply)/2 rise=1
if trip_time <= 0
  echo "ota_replica: the held oscillator never tripped"
  quit 1
end
meas tran trip_v find v(held) at=trip_time
let trip_mv = trip_v * 1000
print trip_mv
alter vout dc = trip_v

* step the pair gates once they rest
tran 5u 29m
linearize
let t_up = 5e-3
let t_down = 17e-3
let t_end = 29e-3
let pg = v(xota.pg)

* take each level as the mean of the last ms before the next edge
let before = (time ge t_up - 1e-3) * (time lt t_up)
let last_up = (time ge t_down - 1e-3) * (time lt t_down)
let last_down = time ge t_end - 1e-3
let pg_start = mean(pg * before) / mean(before)
let pg_up = mean(pg * last_up) / mean(last_up)
let pg_down = mean(pg * last_down) / mean(last_down)
let step_up = pg_up - pg_start
let step_down = pg_down - pg_up
if abs(step_up) < 1e-4
  echo "ota_replica: the pair gates did not follow the step"
  quit 1
end

* refuse a start that drifts by 0.5 % of the step in the 2 ms before the edge
let earlier = (time ge t_up - 3e-3) * (time lt t_up - 2e-3)
let pg_earlier = mean(pg * earlier) / mean(earlier)
let rest_drift_pct = (pg_start - pg_earlier) / step_up * 100
print rest_drift_pct
if abs(rest_drift_pct) > 0.5
  echo "ota_replica: the pair gates were not at rest before the step"
  quit 1
end

* measure overshoot and 1 % settling of each step
let rising = (time ge t_up) * (time lt t_down)
let falling = time ge t_down
let overshoot_up_pct = vecmax((pg - pg_up) / step_up * rising) * 100
let overshoot_down_pct = vecmax((pg - pg_down) / step_down * falling) * 100
let away_up = (abs(pg - pg_up) gt abs(step_up) / 100) * rising
let away_down = (abs(pg - pg_down) gt abs(step_down) / 100) * falling
let settle_up_us = (vecmax(time * away_up) - t_up) * 1e6
let settle_down_us = (vecmax(time * away_down) - t_down) * 1e6

* refuse a response still moving in the last 3 ms before the next edge
* A single-pole trace that stays within 1 % of its own last-ms mean for 3 ms is within about 1 % of its
* final value.
let settle_limit_us = (t_down - t_up - 3e-3) * 1e6
if settle_up_us > settle_limit_us or settle_down_us > settle_limit_us
  echo "ota_replica: the pair gates did not settle 3 ms before the next edge"
  quit 1
end

* report the start and both steps
let pg_mv = pg_start * 1000
let step_up_mv = step_up * 1000
let step_down_mv = step_down * 1000
print pg_mv step_up_mv overshoot_up_pct settle_up_us step_down_mv overshoot_down_pct settle_down_us
.endc
.end
