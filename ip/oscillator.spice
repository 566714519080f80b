* Relaxation oscillator

.subckt isource out y yb vbp vdda vss

* switched source of 2 IREF
* The source leg is switched, so P sees no dump node and no steering switch. With the constant sink, P
* gets +IREF while y is low and -IREF while y is high. Eight vbp fingers give 400 um2, sized for flicker
* noise, because the duty is i_sink/i_source and the source's relative noise reaches the input times
* IREF/gm. L = 10 um holds about 2 fC of channel charge at 2 IREF, half of which reaches P once a period.
xmpa out vbp as vdda sg13_lv_pmos w=40u l=10u ng=8

* source-leg driver, gated by y
* Node as is driven both ways. Left floating, it discharged its 12 fF into P after each turn-off, about
* 2 fC, and because that charge comes once a period it varies with u squared and gave -44 dBc of second
* harmonic. The pull-down holds as at vss, where the source is off with its VSG reversed.
* The pull-up is wide because it sits in series with the source: at W/L = 4 it dropped tens of mV at
* slow, and its flicker then set most of the current path's noise. At slow its VSG of vdda leaves it in
* weak inversion, and at 10 um it took 0.4 us to lift as at 0.36 V against 0.05 us at 0.44 V. The source
* then lost 2.8 fC a period at the low supply end only, which moved the duty with vdda by 5.3 mV of input.
* Six 5 um fingers charge as three times faster. The bias mirror's dummy switches, in the same fingers
* at the same current density, match its remaining drop.
xmpsw as y vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6
* Two long nMOS in series keep the pull-down's leakage from as well under 1 % of 2 IREF at fast.
xmnswa as y as_2 vss sg13_lv_nmos w=0.3u l=1u
xmnswb as_2 y vss vss sg13_lv_nmos w=0.3u l=1u

* charge cancellation on vbp
* Node as swings the full supply, and the source's gate coupled steps onto vbp at each edge, which moved
* every vbp copy by 10 % for microseconds. A dummy of the same fingers, with its channel node driven the
* other way, returns the charge to vbp at the same moment.
xmpadum asb vbp asb vdda sg13_lv_pmos w=15u l=10u ng=3
xmpdw asb yb vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6
xmndwa asb yb asb_2 vss sg13_lv_nmos w=0.3u l=1u
xmndwb asb_2 yb vss vss sg13_lv_nmos w=0.3u l=1u
.ends isource

.subckt isink out vbn vss

* constant sink of IREF
* Never switched, because a long nMOS holds femtocoulombs of channel charge at IREF and would dump it into
* P at every edge. It is the vbn stack of the bias mirror, whose flicker it adds to P's current.
xmnba out vbn snk_1 vss sg13_lv_nmos w=3u l=10u
xmnbb snk_1 vbn snk_2 vss sg13_lv_nmos w=3u l=10u
xmnbc snk_2 vbn snk_3 vss sg13_lv_nmos w=3u l=10u
xmnbd snk_3 vbn snk_4 vss sg13_lv_nmos w=3u l=10u
xmnbe snk_4 vbn snk_5 vss sg13_lv_nmos w=3u l=10u
xmnbf snk_5 vbn snk_6 vss sg13_lv_nmos w=3u l=10u
xmnbg snk_6 vbn snk_7 vss sg13_lv_nmos w=3u l=10u
xmnbh snk_7 vbn snk_8 vss sg13_lv_nmos w=3u l=10u
xmnbi snk_8 vbn snk_9 vss sg13_lv_nmos w=3u l=10u
xmnbj snk_9 vbn snk_10 vss sg13_lv_nmos w=3u l=10u
xmnbk snk_10 vbn snk_11 vss sg13_lv_nmos w=3u l=10u
xmnbl snk_11 vbn vss vss sg13_lv_nmos w=3u l=10u
.ends isink
.subckt oscillator p k y yb vbp vbn vdda vss

* INV1 first stage, starved from vbp and vbn
* An nMOS trip device against a pull-up of about 2 IREF copied from vbp, so the net current that moves n1
* grows as exp(d/nUT) - 1 for P a distance d past the trip point, and the delay follows IREF at every
* corner. An inverter whose pMOS is driven from P loses 30 times its current at slow, and a starved one
* has a dead zone. The trip point is VGS of the trip device at the pull-up current (0.24, 0.17 and 0.12 V
* at slow, tt and fast), which keeps the OTA output and the IREF source saturated over P's swing at slow.
* The pull-up's drain is most of n1's capacitance, so it is short and narrow.
xmp1s n1 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=2
xmn1 m1 p s1n vss sg13_lv_nmos w=1u l=10u
* cascode, gate at vdda
* The trip device's gate couples P's hysteresis step into its drain. With a 40 um2 trip device and no
* cascode, that step lifted n1 by 50 mV against the regeneration and K chattered at every edge.
xmn1c n1 vdda m1 vss sg13_lv_nmos w=0.3u l=0.5u
* cap, a vbn stack four times as wide
* It holds the crowbar current near 4 IREF while P is far above the trip point at power-up.
xmn1sa s1n vbn s1n_1 vss sg13_lv_nmos w=4u l=10u
xmn1sb s1n_1 vbn s1n_2 vss sg13_lv_nmos w=4u l=10u
xmn1sc s1n_2 vbn s1n_3 vss sg13_lv_nmos w=4u l=10u
xmn1sd s1n_3 vbn vss vss sg13_lv_nmos w=4u l=10u

* INV1 second stage
* The same structure again, with a small trip device so that n1 stays light. At slow a plain inverter
* here took 1 us, because its pMOS has 0.2 V of drive while n1 passes the trip point.
xmp2s n2 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=2
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=3u

* INV1 third stage
* Every pMOS from here to y is 0.5 um long. At 0.13 um this kit's pMOS passes a fifth of the current per
* um at ss and 0 C and five times more at ff and 70 C, so the K driver and INV2 took about 1 us at slow
* and f0 spread from 49 to 120 kHz over the corners.
xmp3 n3 n2 vdda vdda sg13_lv_pmos w=2u l=0.5u
xmn3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.5u

* K driver
* About 0.5 uA of pull-up at slow moves C3 in tens of ns; nMOS at L = 0.5 um leaks a few nA at fast where
* 0.13 um would leak tens.
xmp4 k n3 vdda vdda sg13_lv_pmos w=8u l=0.5u
xmn4 k n3 vss vss sg13_lv_nmos w=0.5u l=0.5u

* INV2
* y drives the source's 30 um switch and the level shifter, and yb the dummy's. y falls to turn the
* source on, and at 0.3 um its pull-down took 0.2 us to do so at slow and 0.36 V; 1 um nMOS pull-downs
* drive y and yb alike.
xmp5 yb k vdda vdda sg13_lv_pmos w=4u l=0.5u
xmn5 yb k vss vss sg13_lv_nmos w=1u l=0.5u
xmp6 y yb vdda vdda sg13_lv_pmos w=4u l=0.5u
xmn6 y yb vss vss sg13_lv_nmos w=1u l=0.5u

xsource p y yb vbp vdda vss isource
xsink p vbn vss isink

* bias decoupling
* Each turn-off of the switch lifts node as by 40 mV, which the source's 40 um2 of gate couples onto vbp.
* The decaps hold both bias lines still; vbp's goes to vdda so that it follows a supply step.
xdvbp vbp vdda cap_cmim w=14u l=14u
xdvbn vbn vss cap_cmim w=10u l=10u
.ends oscillator
