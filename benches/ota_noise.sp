OTA input noise estimate
.include ../ip/ota.spice
.include ../ip/biasmirror.spice

* oscillator trip point per corner
* The deck only sees the corner's supply, so the level is keyed on it.
.param trip = {vdd < 0.38 ? 0.235 : (vdd > 0.42 ? 0.12 : 0.175)}

* supplies
vdda vdda 0 {vdd}

* bias
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn vdda 0 biasmirror

* inputs at 0.2 V, the AC drive on the plus side
vplus sourcep 0 dc 0.2 ac 1
vminus sourcen 0 dc 0.2
rinp sourcep inp 100k
rinn sourcen inn 100k

* output held at the trip point through an inductor
* A noiseless load scales signal and noise alike, so the inductor only sets the DC point.
vtrip rest 0 {trip}
lhold out rest 1e9
carray out 0 0.7p

xota inp inn out vbp vdda 0 ota

.control

* input-referred noise from 0.1 Hz to 10 kHz
noise v(out) vplus dec 50 0.1 10k
setplot noise1
let density = inoise_spectrum
let band = (frequency ge 0.5) and (frequency le 30)
let band_power = density * density * band
let input_rms_uv = sqrt(integ(band_power)) * 1e6

* read 1 Hz from the grid
* Fifty points a decade from 0.1 Hz put 1 Hz at index 50.
if abs(frequency[50] - 1) > 1e-6
  echo "ota_noise: frequency grid moved"
  quit 1
end
let estimate_density_1hz_uv = density[50] * 1e6

* take the white floor as the lowest density
* Above the mirror poles the input-referred density rises again, so a fixed high frequency overstates the floor.
let estimate_floor_uv = vecmin(density) * 1e6
let estimate_thermal_rms_uv = estimate_floor_uv * sqrt(29.5)

* split the band into white and flicker parts
let estimate_rms_uv = input_rms_uv[length(input_rms_uv) - 1]
let estimate_flicker_rms_uv = sqrt(estimate_rms_uv^2 - estimate_thermal_rms_uv^2)
print estimate_density_1hz_uv estimate_floor_uv estimate_thermal_rms_uv estimate_flicker_rms_uv estimate_rms_uv
.endc
.end
