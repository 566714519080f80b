* Bulk-driven OTA
.subckt ota inp inn out vbp enb vdda vss

* tail
* Nineteen of the bias mirror's 5 um / 10 um vbp fingers, IREF/4 each: 4.5 IREF for the pair and IREF/4
* for the replica. With the output copies at half of the mirror current this puts the whole modulator's u
* at 75 mV near 0.55, 0.52 and 0.41 at slow, tt and fast; with seventeen, u_neg at fast was 0.354.
xtail tail vbp vdda vdda sg13_lv_pmos w=95u l=10u ng=19

* input pair
* Each device sits in its own n-well and its bulk is the input. W/L = 20 keeps VSG low enough at slow that
* the tail keeps 87 mV with the gates at 41 mV. 2000 um2 each for flicker noise.
xpairp loadp pg tail inp sg13_lv_pmos w=200u l=10u ng=20
xpairn loadn pg tail inn sg13_lv_pmos w=200u l=10u ng=20

* pair gate bias
* The replica has its bulk on its own source and runs at 0.78 times the pair's current density. It lifts the
* pair gates (41, 90 and 155 mV at slow, tt and fast) until the pair sources sit 78, 52 and 21 mV above the
* inputs, where with the gates at vss they sat 80 mV below at fast. The forward bias raises the bulk gm/I at
* tt and fast, so u at slow is 1.16 times u at fast rather than about 1.4. The replica current, IREF/4,
* comes from one more vbp finger through a 1 um / 120 um nMOS diode, which stays near 0.1 V at fast.
* The pair gates carry about 9 pF, so this loop settles with a time constant near 1 ms (ota_replica),
* but its effect on u over that time is only about 2 %.
xreplica pg pg tail tail sg13_lv_pmos w=32u l=10u ng=4
xpgsource pgref vbp vdda vdda sg13_lv_pmos w=5u l=10u
xpgref1 pgref pgref pgref_1 vss sg13_lv_nmos w=1u l=10u
xpgref2 pgref_1 pgref pgref_2 vss sg13_lv_nmos w=1u l=10u
xpgref3 pgref_2 pgref pgref_3 vss sg13_lv_nmos w=1u l=10u
xpgref4 pgref_3 pgref pgref_4 vss sg13_lv_nmos w=1u l=10u
xpgref5 pgref_4 pgref pgref_5 vss sg13_lv_nmos w=1u l=10u
xpgref6 pgref_5 pgref pgref_6 vss sg13_lv_nmos w=1u l=10u
xpgref7 pgref_6 pgref pgref_7 vss sg13_lv_nmos w=1u l=10u
xpgref8 pgref_7 pgref pgref_8 vss sg13_lv_nmos w=1u l=10u
xpgref9 pgref_8 pgref pgref_9 vss sg13_lv_nmos w=1u l=10u
xpgref10 pgref_9 pgref pgref_10 vss sg13_lv_nmos w=1u l=10u
xpgref11 pgref_10 pgref pgref_11 vss sg13_lv_nmos w=1u l=10u
xpgref12 pgref_11 pgref vss vss sg13_lv_nmos w=1u l=10u
xpgsink1 pg pgref pgsink_1 vss sg13_lv_nmos w=1u l=10u
xpgsink2 pgsink_1 pgref pgsink_2 vss sg13_lv_nmos w=1u l=10u
xpgsink3 pgsink_2 pgref pgsink_3 vss sg13_lv_nmos w=1u l=10u
xpgsink4 pgsink_3 pgref pgsink_4 vss sg13_lv_nmos w=1u l=10u
xpgsink5 pgsink_4 pgref pgsink_5 vss sg13_lv_nmos w=1u l=10u
xpgsink6 pgsink_5 pgref pgsink_6 vss sg13_lv_nmos w=1u l=10u
xpgsink7 pgsink_6 pgref pgsink_7 vss sg13_lv_nmos w=1u l=10u
xpgsink8 pgsink_7 pgref pgsink_8 vss sg13_lv_nmos w=1u l=10u
xpgsink9 pgsink_8 pgref pgsink_9 vss sg13_lv_nmos w=1u l=10u
xpgsink10 pgsink_9 pgref pgsink_10 vss sg13_lv_nmos w=1u l=10u
xpgsink11 pgsink_10 pgref pgsink_11 vss sg13_lv_nmos w=1u l=10u
xpgsink12 pgsink_11 pgref vss vss sg13_lv_nmos w=1u l=10u

* nMOS loads
* W/L = 1/12 keeps VGS at 76 mV at fast. A wider load sat at 1.3 UT there and sent 1.4 times its current,
* but not its signal, into the output mirrors, which raised the noise at fast from 30 to 35 uV. VGS is
* 0.19 V at slow, which leaves the pair 84 mV. 850 um2 each, for flicker noise and settling together: at
* 1200 um2 the mirror nodes settled to 0.1 nA of io in 280 us, and at 600 um2 the noise at fast was 33 uV.
xloadp1 loadp loadp loadp_1 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp2 loadp_1 loadp loadp_2 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp3 loadp_2 loadp loadp_3 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp4 loadp_3 loadp loadp_4 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp5 loadp_4 loadp loadp_5 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp6 loadp_5 loadp loadp_6 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp7 loadp_6 loadp loadp_7 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp8 loadp_7 loadp loadp_8 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp9 loadp_8 loadp loadp_9 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp10 loadp_9 loadp loadp_10 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp11 loadp_10 loadp loadp_11 vss sg13_lv_nmos w=8.4u l=8.4u
xloadp12 loadp_11 loadp vss vss sg13_lv_nmos w=8.4u l=8.4u
xloadn1 loadn loadn loadn_1 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn2 loadn_1 loadn loadn_2 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn3 loadn_2 loadn loadn_3 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn4 loadn_3 loadn loadn_4 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn5 loadn_4 loadn loadn_5 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn6 loadn_5 loadn loadn_6 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn7 loadn_6 loadn loadn_7 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn8 loadn_7 loadn loadn_8 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn9 loadn_8 loadn loadn_9 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn10 loadn_9 loadn loadn_10 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn11 loadn_10 loadn loadn_11 vss sg13_lv_nmos w=8.4u l=8.4u
xloadn12 loadn_11 loadn vss vss sg13_lv_nmos w=8.4u l=8.4u

* nMOS feeds
* 1:1 copies of the loads. Both drains sit on a pMOS diode of the same size, so the two feeds always see
* equal VDS and their errors cancel.
xfeedp1 mirrorp loadp feedp_1 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp2 feedp_1 loadp feedp_2 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp3 feedp_2 loadp feedp_3 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp4 feedp_3 loadp feedp_4 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp5 feedp_4 loadp feedp_5 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp6 feedp_5 loadp feedp_6 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp7 feedp_6 loadp feedp_7 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp8 feedp_7 loadp feedp_8 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp9 feedp_8 loadp feedp_9 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp10 feedp_9 loadp feedp_10 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp11 feedp_10 loadp feedp_11 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedp12 feedp_11 loadp vss vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn1 mirrorn loadn feedn_1 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn2 feedn_1 loadn feedn_2 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn3 feedn_2 loadn feedn_3 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn4 feedn_3 loadn feedn_4 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn5 feedn_4 loadn feedn_5 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn6 feedn_5 loadn feedn_6 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn7 feedn_6 loadn feedn_7 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn8 feedn_7 loadn feedn_8 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn9 feedn_8 loadn feedn_9 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn10 feedn_9 loadn feedn_10 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn11 feedn_10 loadn feedn_11 vss sg13_lv_nmos w=8.4u l=8.4u
xfeedn12 feedn_11 loadn vss vss sg13_lv_nmos w=8.4u l=8.4u

* pMOS diodes
* W/L = 22 keeps VSG at 0.25 V at slow, so each feed keeps 0.11 V. 1550 um2 each for flicker noise, which
* is about three times stronger per um2 in these pMOS than in the nMOS.
xdiodep mirrorp mirrorp vdda vdda sg13_lv_pmos w=185u l=8.4u ng=22
xdioden mirrorn mirrorn vdda vdda sg13_lv_pmos w=185u l=8.4u ng=22

* pMOS copies
* The return copy is 1:1 and drives the sink diode, which rests within 25 mV of out, so the return and
* source copies see nearly equal VSD at every corner. The source copy takes half the current with half the
* 10 um fingers, and the sink copy below is halved too. The pair and the first mirrors then run at twice
* the output current, which lowers their share of the white noise for the same u.
xreturn sinkgate mirrorp vdda vdda sg13_lv_pmos w=185u l=8.4u ng=22
xsource out mirrorn vdda vdda sg13_lv_pmos w=92.4u l=8.4u ng=11

* path balance
* The p side reaches out through three mirror poles (loadp, mirrorp, sinkgate) and the n side through two.
* In weak inversion each pole moves with its signal current, so the unlike paths left -45, -44 and -46 dBc
* of second harmonic in io at 2 kHz at slow, tt and fast. These gate-only devices slow the n side until its
* second-order term cancels the p side's: 22 fingers on mirrorn, as many as its diode, and 24 on loadn, the
* gate area of its load and feed. HD2 is then -65, -62 and -75 dBc (ota_distortion); either alone gave -47
* or -51 dBc at tt. They carry no channel current, so the .noise estimate moves by under 0.05 uV, and io
* settles sooner because both paths now settle alike. Their gate leakage moves io at zero input by -0.011,
* -0.035 and -0.105 nA at slow, tt and fast, against the mirrors' own +0.015 to +0.074 nA.
xbalancemirror vdda mirrorn vdda vdda sg13_lv_pmos w=185u l=8.4u ng=22
xbalanceload vss loadn vss vss sg13_lv_nmos w=201.6u l=8.4u ng=24

* sink mirror
* W/L = 1/19 puts VGS 14 to 25 mV under the trip point where out rests (0.21, 0.16 and 0.106 V at slow,
* tt and fast). At fast, where out is only 4 UT, this sets io at zero input: it moves by about 0.04 nA for
* each 7 % of W/L. The copy is the same stack twice as long for half the current. Gate leakage at these VGS
* is below 0.01 pA/um2 at fast, so the 740 and 1480 um2 are sized for flicker noise.
xsinkdiode1 sinkgate sinkgate sinkdiode_1 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode2 sinkdiode_1 sinkgate sinkdiode_2 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode3 sinkdiode_2 sinkgate sinkdiode_3 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode4 sinkdiode_3 sinkgate sinkdiode_4 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode5 sinkdiode_4 sinkgate sinkdiode_5 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode6 sinkdiode_5 sinkgate sinkdiode_6 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode7 sinkdiode_6 sinkgate sinkdiode_7 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode8 sinkdiode_7 sinkgate sinkdiode_8 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode9 sinkdiode_8 sinkgate sinkdiode_9 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode10 sinkdiode_9 sinkgate sinkdiode_10 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode11 sinkdiode_10 sinkgate sinkdiode_11 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode12 sinkdiode_11 sinkgate sinkdiode_12 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode13 sinkdiode_12 sinkgate sinkdiode_13 vss sg13_lv_nmos w=6.3u l=8.4u
xsinkdiode14 sinkdiode_13 sinkgate vss vss sg13_lv_nmos w=6.3u l=8.4u
xsink1 out sinkgate sink_1 vss sg13_lv_nmos w=6.3u l=8.4u
xsink2 sink_1 sinkgate sink_2 vss sg13_lv_nmos w=6.3u l=8.4u
xsink3 sink_2 sinkgate sink_3 vss sg13_lv_nmos w=6.3u l=8.4u
xsink4 sink_3 sinkgate sink_4 vss sg13_lv_nmos w=6.3u l=8.4u
xsink5 sink_4 sinkgate sink_5 vss sg13_lv_nmos w=6.3u l=8.4u
xsink6 sink_5 sinkgate sink_6 vss sg13_lv_nmos w=6.3u l=8.4u
xsink7 sink_6 sinkgate sink_7 vss sg13_lv_nmos w=6.3u l=8.4u
xsink8 sink_7 sinkgate sink_8 vss sg13_lv_nmos w=6.3u l=8.4u
xsink9 sink_8 sinkgate sink_9 vss sg13_lv_nmos w=6.3u l=8.4u
xsink10 sink_9 sinkgate sink_10 vss sg13_lv_nmos w=6.3u l=8.4u
xsink11 sink_10 sinkgate sink_11 vss sg13_lv_nmos w=6.3u l=8.4u
xsink12 sink_11 sinkgate sink_12 vss sg13_lv_nmos w=6.3u l=8.4u
xsink13 sink_12 sinkgate sink_13 vss sg13_lv_nmos w=6.3u l=8.4u
xsink14 sink_13 sinkgate sink_14 vss sg13_lv_nmos w=6.3u l=8.4u
xsink15 sink_14 sinkgate sink_15 vss sg13_lv_nmos w=6.3u l=8.4u
xsink16 sink_15 sinkgate sink_16 vss sg13_lv_nmos w=6.3u l=8.4u
xsink17 sink_16 sinkgate sink_17 vss sg13_lv_nmos w=6.3u l=8.4u
xsink18 sink_17 sinkgate sink_18 vss sg13_lv_nmos w=6.3u l=8.4u
xsink19 sink_18 sinkgate sink_19 vss sg13_lv_nmos w=6.3u l=8.4u
xsink20 sink_19 sinkgate sink_20 vss sg13_lv_nmos w=6.3u l=8.4u
xsink21 sink_20 sinkgate sink_21 vss sg13_lv_nmos w=6.3u l=8.4u
xsink22 sink_21 sinkgate sink_22 vss sg13_lv_nmos w=6.3u l=8.4u
xsink23 sink_22 sinkgate sink_23 vss sg13_lv_nmos w=6.3u l=8.4u
xsink24 sink_23 sinkgate sink_24 vss sg13_lv_nmos w=6.3u l=8.4u
xsink25 sink_24 sinkgate sink_25 vss sg13_lv_nmos w=6.3u l=8.4u
xsink26 sink_25 sinkgate sink_26 vss sg13_lv_nmos w=6.3u l=8.4u
xsink27 sink_26 sinkgate sink_27 vss sg13_lv_nmos w=6.3u l=8.4u
xsink28 sink_27 sinkgate vss vss sg13_lv_nmos w=6.3u l=8.4u

* start-up kick
* The pMOS diode gates carry about 10 pF each to vdda and followed the supply ramp up, and the sink gate
* then charged from the return copy alone, which left io above IREF until 300 us at slow. At power-up cx
* holds x low and xkickp and xkickn pull both diode gates down, so every copy starts strongly on and the
* nodes settle from the fast side. The copy xkickc ends the kick once vbp is up; then s is low and t is at
* vdda, so the kick devices sit 0.1 V or more into cut-off. At ff and 70 C they still leak: make crossings
* of commit f7a9945 gave io at zero input of -0.063 to -0.067 nA there, against -0.015 to -0.017 nA with
* two kick devices of 0.3 um / 4 um and none on the sink gate (commit cbc1f2d).
xkickc x vbp vdda vdda sg13_lv_pmos w=0.5u l=10u
xcx x vss cap_cmim w=10u l=10u
xkicksp s x vdda vdda sg13_lv_pmos w=0.5u l=1u
xkicksn s x vss vss sg13_lv_nmos w=0.5u l=1u
xkicktp t s vdda vdda sg13_lv_pmos w=0.5u l=1u
xkicktn t s vss vss sg13_lv_nmos w=0.5u l=1u
xkickp mirrorp s t vss sg13_lv_nmos w=1u l=1u
xkickn mirrorn s t vss sg13_lv_nmos w=1u l=1u
* The sink gate is held low during the kick as well. Left free, it was charged by the kicked return copy to
* 50 mV past its running level, and io then sank several nA for about 50 us after the kick at slow.
xkicksg sinkgate s t vss sg13_lv_nmos w=1u l=1u
* arming, as in the bias mirror
xkickarm vdda enb x vss sg13_lv_nmos w=0.15u l=0.13u
.ends ota
