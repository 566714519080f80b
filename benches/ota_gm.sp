OTA transconductance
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

* differential input around 0.2 V
vcm cm 0 0.2
vdiff diff 0 0
eplus sourcep cm diff 0 0.5
eminus sourcen cm diff 0 -0.5
rinp sourcep inp 100k
rinn sourcen inn 100k

* oscillator held on a slow ramp of P, for the trip point
* Node P rests where the oscillator's first nMOS trips, not at vdda/2, and it stays there when vdda steps.
* A DC sweep of the whole oscillator lost its operating point at the trip point at some crossings, and the
* first stage alone put the trip point up to 21 mV low at fast. The ramp of 1 mV/us leaves INV1 about
* 2 mV behind it.
vheld held 0 pwl(0 0.05 250u 0.3)
xheld held kheld yheld ybheld vbp vbn vdda 0 oscillator

* output held at the trip point plus an offset
vtrip rest 0 0.2
voffset shifted rest 0
vout out shifted 0

xota inp inn out vbp 0 vdda 0 ota

.control

* find this corner's trip point and hold the output there
tran 0.5u 250u
meas tran trip_time when v(kheld)=v(vdda)/2 rise=1
meas tran trip_v find v(held) at=trip_time
let trip_mv = trip_v * 1000
print trip_mv
alter vtrip dc = trip_v

* sweep the differential input
dc vdiff -0.08 0.08 0.0025
let io = i(vout)
let gm = deriv(io)
meas dc io_pos find io at=0.075
meas dc io_neg find io at=-0.075
meas dc gm_zero find gm at=0
meas dc io_zero find io at=0
let io_pos_na = io_pos * 1e9
let io_neg_na = io_neg * 1e9
let gm_ns = gm_zero * 1e9
let u_pos = io_pos / 5e-9
* u_neg is a magnitude, as in the depth rows
let u_neg = -io_neg / 5e-9
let io_zero_na = io_zero * 1e9
let offset_mv = -io_zero / gm_zero * 1000
print io_pos_na io_neg_na gm_ns u_pos u_neg io_zero_na offset_mv
wrdata ota_gm_curve.txt io
set gm_keep = $&gm_zero

* sweep the output over the swing of P
dc voffset -0.05 0.05 0.005
let io_out = i(vout)
meas dc io_low find io_out at=-0.04
meas dc io_high find io_out at=0.04
let go_ns = (io_low - io_high) / 0.08 * 1e9
print go_ns

* step the supply at zero input, out still at the trip point
dc vdda 0.35 0.45 0.01
let io_supply = i(vout)
meas dc io_036 find io_supply at=0.36
meas dc io_044 find io_supply at=0.44
let supply_shift_mv = (io_044 - io_036) / $gm_keep * 1000
print supply_shift_mv
.endc
.end
