Core delays, hysteresis and charging slopes
.include ../ip/biasmirror.spice
.include ../ip/core.spice

* supplies and bias
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn 0 vdda 0 biasmirror

* free-running core, P loaded as by the OTA output
xcore p y yb vbp vbn vdda 0 core
xwp p 0 cparasitic c=40f
xwy y 0 cparasitic c=5f
xwyb yb 0 cparasitic c=5f

* held core for the trip point
* P of the first ramps at 1 mV/us, slow enough that INV1 lags it by about 2 mV.
vsweep ps 0 pwl(0 0 20u {vdd/2-0.1} 220u {vdd/2+0.1})
xsweep ps ys ybs vbp vbn vdda 0 core

.ic v(p)={vdd/2}
.control
tran 20n 240u
* trip point of INV1 on the slow ramp
meas tran t_trip when v(xsweep.k)=v(half) rise=1
meas tran trip_v find v(ps) at=t_trip
set trip = $&trip_v
let trip_mv = trip_v/1e-3

* four whole periods after settling
meas tran t1 when v(xcore.k)=v(half) rise=1 td=150u
let t1_after = t1 + 10n
meas tran t2 when v(xcore.k)=v(half) fall=1 td=$&t1_after
meas tran t3 when v(xcore.k)=v(half) rise=1 td=$&t2
meas tran t5 when v(xcore.k)=v(half) rise=4 td=$&t1_after
let f0_khz = 4/(t5-t1)/1e3
let k_high_us = (t2-t1)/1e-6
let k_low_us = (t3-t2)/1e-6

* INV1 delay, P at the trip point to K at vdda/2
meas tran tp_up when v(p)=$trip rise=1 td=$&t1
meas tran tk_up when v(xcore.k)=v(half) rise=1 td=$&tp_up
meas tran tp_down when v(p)=$trip fall=1 td=$&tk_up
meas tran tk_down when v(xcore.k)=v(half) fall=1 td=$&tp_down
let tau1_rise_us = (tk_up-tp_up)/1e-6
let tau1_fall_us = (tk_down-tp_down)/1e-6

* INV2 delay, K to y
meas tran ty_up when v(y)=v(half) rise=1 td=$&tp_up
meas tran ty_down when v(y)=v(half) fall=1 td=$&tp_down
let tau2_rise_ns = (ty_up-tk_up)/1e-9
let tau2_fall_ns = (ty_down-tk_down)/1e-9

* y's phases over the same period, for the charge left on P
meas tran ty_a when v(y)=v(half) rise=1 td=$&t1
meas tran ty_b when v(y)=v(half) fall=1 td=$&ty_a
meas tran ty_c when v(y)=v(half) rise=1 td=$&ty_b
let y_high_us = (ty_b-ty_a)/1e-6
let y_low_us = (ty_c-ty_b)/1e-6

* hysteresis step of P at the K edges
let before = tk_up - 100n
let after = tk_up + 300n
meas tran p_before find v(p) at=$&before
meas tran p_after find v(p) at=$&after
let h_mv = (p_after - p_before)/1e-3
meas tran p_max max v(p) from=$&t1 to=$&t5
meas tran p_min min v(p) from=$&t1 to=$&t5

* charging and discharging slopes of P, over the middle half of each phase
let up_a = t2 + (t3-t2)/4
let up_b = t3 - (t3-t2)/4
let down_a = t1 + (t2-t1)/4
let down_b = t2 - (t2-t1)/4
meas tran p_up_a find v(p) at=$&up_a
meas tran p_up_b find v(p) at=$&up_b
meas tran p_down_a find v(p) at=$&down_a
meas tran p_down_b find v(p) at=$&down_b
let slope_up = (p_up_b-p_up_a)/(up_b-up_a)/1e3
let slope_down = (p_down_a-p_down_b)/(down_b-down_a)/1e3
let ia_over_ib = slope_up/slope_down
print trip_mv f0_khz k_high_us k_low_us y_high_us y_low_us tau1_rise_us tau1_fall_us tau2_rise_ns tau2_fall_ns h_mv p_max p_min slope_up slope_down ia_over_ib
wrdata core.txt v(p) v(xcore.k) v(y) v(vbp) v(vbn)
.endc
.end
