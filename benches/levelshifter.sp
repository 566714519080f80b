Level shifter bench
.include ../ip/biasmirror.spice
.include ../ip/levelshifter.spice

* Two periods at 90 kHz; the second one is measured
.param period=11.1111u
.param start=2u
.param rise_at={start+period}
.param fall_at={start+1.5*period}
.param window=2u

* supplies
* The input inverters and the flip-flop have their own sources, so vddd carries the level shifter alone.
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

* input pair, sized as the last inverters of the oscillator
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
* At a 20 ns step limit some runs stopped with 'timestep too small' during an edge.
.tran 1n {start+2*period} 0 5n

* delays from y at vdda/2 to dout at vddd/2
* A missing edge fails these and every figure built on them.
.meas tran rise_s trig v(y) val={vdd/2} rise=1 td={rise_at-0.5u} targ v(dout) val={vddd/2} rise=1 td={rise_at-0.5u}
.meas tran fall_s trig v(y) val={vdd/2} fall=1 td={fall_at-0.5u} targ v(dout) val={vddd/2} fall=1 td={fall_at-0.5u}
.meas tran delay_rise_ns param='rise_s*1e9'
.meas tran delay_fall_ns param='fall_s*1e9'
.meas tran skew_ns param='(rise_s-fall_s)*1e9'

* static current late in each state
.meas tran static_high_a avg i(vddd) from={rise_at+3u} to={rise_at+5u}
.meas tran static_low_a avg i(vddd) from={fall_at+3u} to={fall_at+5u}
.meas tran static_high_na param='-static_high_a*1e9'
.meas tran static_low_na param='-static_low_a*1e9'

* energy per edge, less the static current of the state that follows
.meas tran charge_rise integ i(vddd) from={rise_at-0.1u} to={rise_at-0.1u+window}
.meas tran charge_fall integ i(vddd) from={fall_at-0.1u} to={fall_at-0.1u+window}
.meas tran energy_rise_fj param='-(charge_rise-static_high_a*window)*vddd*1e15'
.meas tran energy_fall_fj param='-(charge_fall-static_low_a*window)*vddd*1e15'
.meas tran energy_mean_fj param='(energy_rise_fj+energy_fall_fj)/2'
.end
