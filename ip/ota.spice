* Bulk-driven OTA
.subckt ota inp inn out vbp vdda vss

* tail
* Five 5 um / 2 um fingers of the bias mirror's vbp unit give 2.5 IREF.
* At 2 IREF, u at 75 mV in the whole modulator was 0.39 at tt and 0.30 at fast, below the 0.35 limit.
xtail tail vbp vdda vdda sg13_lv_pmos w=25u l=2u ng=5

* input pair
* Each device sits in its own n-well and its bulk is the input. W/L = 6 needed VSG of 0.26 V at slow with
* the earlier 2 IREF tail, which left the tail 0.10 V. 600 um2 each for flicker noise.
xpairp loadp vss tail inp sg13_lv_pmos w=60u l=10u ng=6
xpairn loadn vss tail inn sg13_lv_pmos w=60u l=10u ng=6

* nMOS loads
* Each is a stack of ten 10u/10u devices in place of one 10u/100u, which the models do not cover. VGS is
* 0.16 V at slow, so the pair keeps 90 mV, and 0.05 V at fast, where both copies share the load's shortfall.
* 1000 um2 each for flicker noise.
xloadp1 loadp loadp loadp_1 vss sg13_lv_nmos w=10u l=10u
xloadp2 loadp_1 loadp loadp_2 vss sg13_lv_nmos w=10u l=10u
xloadp3 loadp_2 loadp loadp_3 vss sg13_lv_nmos w=10u l=10u
xloadp4 loadp_3 loadp loadp_4 vss sg13_lv_nmos w=10u l=10u
xloadp5 loadp_4 loadp loadp_5 vss sg13_lv_nmos w=10u l=10u
xloadp6 loadp_5 loadp loadp_6 vss sg13_lv_nmos w=10u l=10u
xloadp7 loadp_6 loadp loadp_7 vss sg13_lv_nmos w=10u l=10u
xloadp8 loadp_7 loadp loadp_8 vss sg13_lv_nmos w=10u l=10u
xloadp9 loadp_8 loadp loadp_9 vss sg13_lv_nmos w=10u l=10u
xloadp10 loadp_9 loadp vss vss sg13_lv_nmos w=10u l=10u
xloadn1 loadn loadn loadn_1 vss sg13_lv_nmos w=10u l=10u
xloadn2 loadn_1 loadn loadn_2 vss sg13_lv_nmos w=10u l=10u
xloadn3 loadn_2 loadn loadn_3 vss sg13_lv_nmos w=10u l=10u
xloadn4 loadn_3 loadn loadn_4 vss sg13_lv_nmos w=10u l=10u
xloadn5 loadn_4 loadn loadn_5 vss sg13_lv_nmos w=10u l=10u
xloadn6 loadn_5 loadn loadn_6 vss sg13_lv_nmos w=10u l=10u
xloadn7 loadn_6 loadn loadn_7 vss sg13_lv_nmos w=10u l=10u
xloadn8 loadn_7 loadn loadn_8 vss sg13_lv_nmos w=10u l=10u
xloadn9 loadn_8 loadn loadn_9 vss sg13_lv_nmos w=10u l=10u
xloadn10 loadn_9 loadn vss vss sg13_lv_nmos w=10u l=10u

* nMOS feeds
* 1:1 copies of the loads, stacked the same way. Both drains sit on a pMOS diode of the same size, so the two
* feeds always see equal VDS and their errors cancel.
xfeedp1 mirrorp loadp feedp_1 vss sg13_lv_nmos w=10u l=10u
xfeedp2 feedp_1 loadp feedp_2 vss sg13_lv_nmos w=10u l=10u
xfeedp3 feedp_2 loadp feedp_3 vss sg13_lv_nmos w=10u l=10u
xfeedp4 feedp_3 loadp feedp_4 vss sg13_lv_nmos w=10u l=10u
xfeedp5 feedp_4 loadp feedp_5 vss sg13_lv_nmos w=10u l=10u
xfeedp6 feedp_5 loadp feedp_6 vss sg13_lv_nmos w=10u l=10u
xfeedp7 feedp_6 loadp feedp_7 vss sg13_lv_nmos w=10u l=10u
xfeedp8 feedp_7 loadp feedp_8 vss sg13_lv_nmos w=10u l=10u
xfeedp9 feedp_8 loadp feedp_9 vss sg13_lv_nmos w=10u l=10u
xfeedp10 feedp_9 loadp vss vss sg13_lv_nmos w=10u l=10u
xfeedn1 mirrorn loadn feedn_1 vss sg13_lv_nmos w=10u l=10u
xfeedn2 feedn_1 loadn feedn_2 vss sg13_lv_nmos w=10u l=10u
xfeedn3 feedn_2 loadn feedn_3 vss sg13_lv_nmos w=10u l=10u
xfeedn4 feedn_3 loadn feedn_4 vss sg13_lv_nmos w=10u l=10u
xfeedn5 feedn_4 loadn feedn_5 vss sg13_lv_nmos w=10u l=10u
xfeedn6 feedn_5 loadn feedn_6 vss sg13_lv_nmos w=10u l=10u
xfeedn7 feedn_6 loadn feedn_7 vss sg13_lv_nmos w=10u l=10u
xfeedn8 feedn_7 loadn feedn_8 vss sg13_lv_nmos w=10u l=10u
xfeedn9 feedn_8 loadn feedn_9 vss sg13_lv_nmos w=10u l=10u
xfeedn10 feedn_9 loadn vss vss sg13_lv_nmos w=10u l=10u

* pMOS diodes
* W/L = 8 at L = 10 um needs VSG of 0.26 V at slow, so each feed keeps 0.10 V. At fast the diodes sit
* near 3 UT, below saturation, which both sides share. 800 um2 each for flicker noise.
xdiodep mirrorp mirrorp vdda vdda sg13_lv_pmos w=80u l=10u ng=8
xdioden mirrorn mirrorn vdda vdda sg13_lv_pmos w=80u l=10u ng=8

* pMOS copies
* 1:1 copies of the diodes. The source drives out and the return drives the sink diode, which rests at the
* same voltage as out, so both copies see equal VSD at every corner and supply.
xsource out mirrorn vdda vdda sg13_lv_pmos w=80u l=10u ng=8
xreturn sinkgate mirrorp vdda vdda sg13_lv_pmos w=80u l=10u ng=8

* sink mirror
* Six 2u/10u devices in place of one 2u/60u. W/L = 1/30 puts VGS at the oscillator's trip point (0.23, 0.17
* and 0.12 V at slow, tt and fast), where out rests, so the sink and its diode see equal VDS. The area is
* kept small because at 70 C these gates leak about 0.15 pA/um2, drawn from the return current.
xsinkdiode1 sinkgate sinkgate sinkgate_1 vss sg13_lv_nmos w=2u l=10u
xsinkdiode2 sinkgate_1 sinkgate sinkgate_2 vss sg13_lv_nmos w=2u l=10u
xsinkdiode3 sinkgate_2 sinkgate sinkgate_3 vss sg13_lv_nmos w=2u l=10u
xsinkdiode4 sinkgate_3 sinkgate sinkgate_4 vss sg13_lv_nmos w=2u l=10u
xsinkdiode5 sinkgate_4 sinkgate sinkgate_5 vss sg13_lv_nmos w=2u l=10u
xsinkdiode6 sinkgate_5 sinkgate vss vss sg13_lv_nmos w=2u l=10u
xsink1 out sinkgate sink_1 vss sg13_lv_nmos w=2u l=10u
xsink2 sink_1 sinkgate sink_2 vss sg13_lv_nmos w=2u l=10u
xsink3 sink_2 sinkgate sink_3 vss sg13_lv_nmos w=2u l=10u
xsink4 sink_3 sinkgate sink_4 vss sg13_lv_nmos w=2u l=10u
xsink5 sink_4 sinkgate sink_5 vss sg13_lv_nmos w=2u l=10u
xsink6 sink_5 sinkgate vss vss sg13_lv_nmos w=2u l=10u

* start-up aid
* The ramp of vdda lifts the load gates and holds the mirror gates low, so every large mirror node starts on
* the side where its own diode corrects it quickly.
xkickp vdda loadp cap_cmim w=35u l=35u
xkickn vdda loadn cap_cmim w=35u l=35u
xholdp mirrorp vss cap_cmim w=55u l=55u
xholdn mirrorn vss cap_cmim w=55u l=55u
.ends ota
