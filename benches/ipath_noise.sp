Current path noise estimate
.include ../ip/biasmirror.spice
.include ../ip/oscillator.spice
.include ../ip/ota.spice


* supplies
vdda vdda 0 {vdd}

* bias, the AC drive on the pin
iref iref 0 dc 5n ac 1
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn 0 vdda 0 biasmirror

* oscillator held on a slow ramp of P, for the trip point
* Node P rests where the oscillator's first nMOS trips, not at vdda/2, found as in ota_gm.
vheld held 0 pwl(0 0.05 250u 0.3)
xheld held kheld yheld ybheld vbp vbn vdda 0 oscillator

* source held on and sink, drains held at the trip point
vtrip rest 0 0.2
xsource src 0 vdda vbp vdda 0 isource
vsource src rest 0
xsink snk vbn 0 isink
vsink rest snk 0

* duty error current, 1 V per nA
* The duty is i_sink/i_source, so i_source - 2 i_sink is what moves it, and half of it acts as OTA current.
hduty duty 0 poly(2) vsource vsink 0 1e9 -2e9

* OTA for the gm of this corner, output at the trip point
vcm cm 0 0.2
vdiff diff 0 0
eplus sourcep cm diff 0 0.5
eminus sourcen cm diff 0 -0.5
rinp sourcep inp 100k
rinn sourcen inn 100k
vout out rest 0
xota inp inn out vbp 0 vdda 0 ota

.control

* find this corner's trip point and hold P's node there
tran 0.5u 250u
meas tran trip_time when v(kheld)=v(vdda)/2 rise=1
meas tran trip_v find v(held) at=trip_time
let trip_mv = trip_v * 1000
print trip_mv
alter vtrip dc = trip_v

* OTA gm at zero input
dc vdiff -0.01 0.01 0.0025
let gm = deriv(i(vout))
meas dc gm_zero find gm at=0
set gm_keep = $&gm_zero

* DC currents
op
let source_na = i(vsource) * 1e9
let sink_na = i(vsink) * 1e9
let ratio = i(vsource) / i(vsink)
print source_na sink_na ratio

* noise of the duty current from 0.1 Hz to 10 kHz
noise v(duty) iref dec 50 0.1 10k
* the spectra, one plot before the integrated noise
setplot previous
let current = onoise_spectrum / 1e9
let band = (frequency ge 0.5) and (frequency le 30)
let band_power = current * current * band
let current_rms = sqrt(integ(band_power))
let estimate_current_pa = current_rms[length(current_rms) - 1] * 1e12

* refer half of it to the input through the OTA's gm
let estimate_input_uv = estimate_current_pa * 1e-12 / 2 / $gm_keep * 1e6
let gm_ns = $gm_keep * 1e9
print gm_ns estimate_current_pa estimate_input_uv

* input-referred density, for the model
let input_density = current / 2 / $gm_keep
wrdata ipath_noise_density.txt input_density
.endc
.end
