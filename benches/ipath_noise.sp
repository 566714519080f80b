Current path noise estimate
.include ../ip/biasmirror.spice
.include ../ip/oscillator.spice
.include ../ip/ota.spice

* oscillator trip point per corner
* The deck only sees the corner's supply, so the level is keyed on it.
.param trip = {vdd < 0.38 ? 0.235 : (vdd > 0.42 ? 0.12 : 0.175)}

* supplies
vdda vdda 0 {vdd}

* bias, the AC drive on the pin
iref iref 0 dc 5n ac 1
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn vdda 0 biasmirror

* source held on and sink, drains held at the trip point
vtrip rest 0 {trip}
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
xota inp inn out vbp vdda 0 ota

.control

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
setplot noise1
let current = onoise_spectrum / 1e9
let band = (frequency ge 0.5) and (frequency le 30)
let band_power = current * current * band
let current_rms = sqrt(integ(band_power))
let estimate_current_pa = current_rms[length(current_rms) - 1] * 1e12

* refer half of it to the input through the OTA's gm
let estimate_input_uv = estimate_current_pa * 1e-12 / 2 / $gm_keep * 1e6
let gm_ns = $gm_keep * 1e9
print gm_ns estimate_current_pa estimate_input_uv
.endc
.end
