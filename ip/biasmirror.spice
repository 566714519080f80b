* Bias mirror
.subckt biasmirror iref vbp vbn enb vdda vss

* pin isolation
* The bench's 0.2 pF pin is kept off the vbp line, so its charge and noise reach the gates through the line's own RC.
xr0 iref vbp vss rhigh w=0.5u l=4u

* reference diode
* 5 um fingers at L = 10 um are the pMOS unit of every precise vbp copy, IREF/4 each. The length is for
* flicker noise and output resistance. W/L = 2 keeps VSG at 0.13 V at fast, above 4 UT (0.12 V at 70 C),
* so the diode is saturated like its copies; with W/L = 5 the copies gave 11 % more than IREF there.
* VSG is 0.30 V at slow.
xmp0 iref vbp sp0 vdda sg13_lv_pmos w=20u l=10u ng=4
* dummy switches, always on
* The oscillator's IREF source is switched in its source leg, which costs VSG at slow, about 9 % of its
* current per 3 mV. The same switch at the same current density sits in this leg and in the vbn branch,
* so the drop cancels at every corner.
xmp0s sp0 vss vdda vdda sg13_lv_pmos w=15u l=0.5u ng=3

* vbn branch at 2 IREF
* Its flicker reaches the sink and counts twice against the source's, so it has eight fingers and
* carries 2 IREF into two stacks, each the sink's stack.
xmp1 vbn vbp sp1 vdda sg13_lv_pmos w=40u l=10u ng=8
xmp1s sp1 vss vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6
* A narrow nMOS 120 um long keeps VGS near 0.1 V at fast, where a wide one leaks 5 nA at VGS = 0 and drops
* out of saturation. The models stop at L = 10 um, so each stack has twelve devices. The two stacks are
* copies of the sink's own stack, because a single 6 um wide stack gave the 3 um sink only 0.67 times
* half its current.
xmn0a1 vbn vbn vbna_1 vss sg13_lv_nmos w=3u l=10u
xmn0a2 vbna_1 vbn vbna_2 vss sg13_lv_nmos w=3u l=10u
xmn0a3 vbna_2 vbn vbna_3 vss sg13_lv_nmos w=3u l=10u
xmn0a4 vbna_3 vbn vbna_4 vss sg13_lv_nmos w=3u l=10u
xmn0a5 vbna_4 vbn vbna_5 vss sg13_lv_nmos w=3u l=10u
xmn0a6 vbna_5 vbn vbna_6 vss sg13_lv_nmos w=3u l=10u
xmn0a7 vbna_6 vbn vbna_7 vss sg13_lv_nmos w=3u l=10u
xmn0a8 vbna_7 vbn vbna_8 vss sg13_lv_nmos w=3u l=10u
xmn0a9 vbna_8 vbn vbna_9 vss sg13_lv_nmos w=3u l=10u
xmn0a10 vbna_9 vbn vbna_10 vss sg13_lv_nmos w=3u l=10u
xmn0a11 vbna_10 vbn vbna_11 vss sg13_lv_nmos w=3u l=10u
xmn0a12 vbna_11 vbn vss vss sg13_lv_nmos w=3u l=10u
xmn0b1 vbn vbn vbnb_1 vss sg13_lv_nmos w=3u l=10u
xmn0b2 vbnb_1 vbn vbnb_2 vss sg13_lv_nmos w=3u l=10u
xmn0b3 vbnb_2 vbn vbnb_3 vss sg13_lv_nmos w=3u l=10u
xmn0b4 vbnb_3 vbn vbnb_4 vss sg13_lv_nmos w=3u l=10u
xmn0b5 vbnb_4 vbn vbnb_5 vss sg13_lv_nmos w=3u l=10u
xmn0b6 vbnb_5 vbn vbnb_6 vss sg13_lv_nmos w=3u l=10u
xmn0b7 vbnb_6 vbn vbnb_7 vss sg13_lv_nmos w=3u l=10u
xmn0b8 vbnb_7 vbn vbnb_8 vss sg13_lv_nmos w=3u l=10u
xmn0b9 vbnb_8 vbn vbnb_9 vss sg13_lv_nmos w=3u l=10u
xmn0b10 vbnb_9 vbn vbnb_10 vss sg13_lv_nmos w=3u l=10u
xmn0b11 vbnb_10 vbn vbnb_11 vss sg13_lv_nmos w=3u l=10u
xmn0b12 vbnb_11 vbn vss vss sg13_lv_nmos w=3u l=10u

* vbp tie for power-down
* Off, the pin switch is open and the reference diode's supply is cut, which leaves vbp and the pin side
* of the isolation resistor on nothing but leakage, and at slow the operating point did not converge. The
* tie holds them at vss. Running, its gate is at 0 V with vbp across it, and two minimum devices in series
* add about 70 pA to the diode's current at fast and under 1 pA at tt. Tied to the collapsed supply
* instead, the operating point at slow still failed.
xmvbptie vbp enb vbp_tie vss sg13_lv_nmos w=0.15u l=0.13u
xmvbptie2 vbp_tie enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* start-up kick
* The vbp line carries about 4 pF of gate for noise, which IREF alone slewed for 250 us at slow. At
* power-up cx holds x low, so xmk pulls vbp down until the small copy xmkc has charged x. After that x
* stays at vdda, and no current flows.
xmkc x vbp vdda vdda sg13_lv_pmos w=0.5u l=10u
xcx x vss cap_cmim w=10u l=10u
xmksp s x vdda vdda sg13_lv_pmos w=0.5u l=1u
xmksn s x vss vss sg13_lv_nmos w=0.5u l=1u
xmktp t s vdda vdda sg13_lv_pmos w=0.5u l=1u
xmktn t s vss vss sg13_lv_nmos w=0.5u l=1u
* The kick's source is t, which is at vdda once x is high, so its gate sits 0.3 V below both channel ends.
* With its source at vss it leaked 1.2 nA into the diode at fast, 25 % of IREF.
xmk vbp s t vss sg13_lv_nmos w=0.5u l=4u
* arming
* While the modulator is off its supply is down, and x could keep part of its charge and fire a weak kick
* at wake-up. With enb high the switch empties x into the collapsed supply. Running, both its ends sit at
* vdda, so the nMOS leaks nothing although its gate is at 0 V. Minimum size, because with its gate at
* 1.32 V and its channel on it draws gate current all the time the modulator is off.
xmkarm vdda enb x vss sg13_lv_nmos w=0.15u l=0.13u
.ends biasmirror
