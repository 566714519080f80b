Level shifter stress bench
.include ../ip/biasmirror.spice
.include ../ip/levelshifter.spice

* 100 periods at 90 kHz; the last one is measured
.param period=11.1111u
.param periods=100
.param start=2u
.param last_rise={start+(periods-1)*period}
.param last_fall={start+(periods-0.5)*period}

* supplies
vdda vdda 0 {vdd}
vdrive vdrive 0 {vdd}
vddd vddd 0 {vddd}
vflop vflop 0 {vddd}

* bias
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p
xbias iref vbp vbn 0 vdda 0 biasmirror
xwirevbn vbn 0 cparasitic c=30f

* input pair, as in the block bench
vpulse pulse 0 pulse(0 {vdd} {start} 20n 20n {period/2-20n} {period})
rsource pulse k 100k
xwirek k 0 cparasitic c=50f
xp1 yb k vdrive vdrive sg13_lv_pmos w=4u l=0.5u
xn1 yb k 0 0 sg13_lv_nmos w=1u l=0.5u
xwireyb yb 0 cparasitic c=5f
xp2 y yb vdrive vdrive sg13_lv_pmos w=4u l=0.5u
xn2 y yb 0 0 sg13_lv_nmos w=1u l=0.5u
xwirey y 0 cparasitic c=5f

* level shifter and its load
xls y yb dout vbn 0 vddd 0 levelshifter
xwire dout 0 cparasitic c=10f
xflop q qn 0 dout vflop vflop 0 sg13g2_dfrbp_1

.save v(y) v(dout) i(vddd)
.tran 1n {start+periods*period} 0 5n

* pair the 100th edges of y and dout
* A missing or extra dout edge pairs the wrong edges, and the delay is then off by a period or negative.
.meas tran rise_s trig v(y) val={vdd/2} rise=100 targ v(dout) val={vddd/2} rise=100
.meas tran fall_s trig v(y) val={vdd/2} fall=100 targ v(dout) val={vddd/2} fall=100
.meas tran edges param='2*periods'
.meas tran delay_rise_ns param='rise_s*1e9'
.meas tran delay_fall_ns param='fall_s*1e9'
.meas tran skew_ns param='(rise_s-fall_s)*1e9'

* check the pairing against the last period's own edges
.meas tran last_rise_s trig v(y) val={vdd/2} rise=1 td={last_rise-0.5u} targ v(dout) val={vddd/2} rise=1 td={last_rise-0.5u}
.meas tran last_fall_s trig v(y) val={vdd/2} fall=1 td={last_fall-0.5u} targ v(dout) val={vddd/2} fall=1 td={last_fall-0.5u}
.meas tran pairing_error_ns param='(abs(rise_s-last_rise_s)+abs(fall_s-last_fall_s))*1e9'

* energy per edge over the whole run, static current included
.meas tran charge_run integ i(vddd) from={start} to={start+periods*period}
.meas tran energy_per_edge_fj param='-charge_run*vddd*1e15/(2*periods)'
.end
