OTA distortion at 2 kHz
.include ../ip/ota.spice
.include ../ip/biasmirror.spice
.include ../ip/oscillator.spice

* supplies
vdda vdda 0 {vdd}

* OTA supply current
vsense vdda vdda_ota 0

* bias
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn 0 vdda 0 biasmirror

* differential sine of 25 mV amplitude around 0.2 V
vcm cm 0 0.2
vdiff diff 0 0 sin(0 25m 2k 0)
eplus sourcep cm diff 0 0.5
eminus sourcen cm diff 0 -0.5
rinp sourcep inp 100k
rinn sourcen inn 100k
cinp inp 0 1p
cinn inn 0 1p

* oscillator held on a slow ramp of P, for the trip point
* Node P rests where the oscillator's first nMOS trips, found as in ota_gm.
vheld held 0 pwl(0 0.05 250u 0.3)
xheld held kheld yheld ybheld vbp vbn vdda 0 oscillator

* output held at the trip point
vout out 0 0.2

xota inp inn out vbp 0 vdda_ota 0 ota

.control
save i(vout) i(vsense) kheld held vdda

* find this corner's trip point and hold the output there
tran 0.5u 250u
meas tran trip_time when v(kheld)=v(vdda)/2 rise=1
meas tran trip_v find v(held) at=trip_time
let trip_mv = trip_v * 1000
print trip_mv
alter vout dc = trip_v

* run four cycles from the operating point
* The mirror nodes start settled, so two cycles are enough to let the sine's own start fade.
tran 0.5u 2m

* resample the last two cycles on a 0.5 us grid
linearize
let frequency = 2e3
let period = 1 / frequency
if length(time) < 4001
  echo "ota_distortion: record too short"
  quit 1
end
let io_all = i(vout)
let t = time[2000,3999]
let io = io_all[2000,3999]
let supply_all = i(vsense)
let vdda_all = v(vdda)
let supply_na = mean(supply_all[2000,3999]) * 1e9
let power_nw = mean(supply_all[2000,3999] * vdda_all[2000,3999]) * 1e9
print supply_na power_nw

* remove the line through the two cycle means
* The pair gates settle over several hundred microseconds, and a residual drift would leak into sin terms.
let mean_first = mean(io[0,999])
let mean_second = mean(io[1000,1999])
let slope = (mean_second - mean_first) / period
let t_mid = (t[0] + t[1999] + 0.5e-6) / 2
let io = io - (mean_first + mean_second) / 2 - slope * (t - t_mid)
let drift_na_per_ms = slope * 1e9 * 1e-3

* project io on each harmonic
let phase = 2 * pi * frequency * t
let a1 = 2 * mean(io * cos(phase))
let b1 = 2 * mean(io * sin(phase))
let a2 = 2 * mean(io * cos(2 * phase))
let b2 = 2 * mean(io * sin(2 * phase))
let a3 = 2 * mean(io * cos(3 * phase))
let b3 = 2 * mean(io * sin(3 * phase))
let h1 = sqrt(a1^2 + b1^2)
let h2 = sqrt(a2^2 + b2^2)
let h3 = sqrt(a3^2 + b3^2)

* report the fundamental and harmonics
let io_amplitude_na = h1 * 1e9
let u_amplitude = h1 / 5e-9
let lag_deg = -atan(a1 / b1) * 180 / pi
let hd2_dbc = 20 * log10(h2 / h1)
let hd3_dbc = 20 * log10(h3 / h1)
print io_amplitude_na u_amplitude lag_deg drift_na_per_ms hd2_dbc hd3_dbc
.endc
.end
