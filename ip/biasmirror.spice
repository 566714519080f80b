* Bias mirror
.subckt biasmirror iref vbp vbn vdda vss

* pin isolation
* The bench's 0.2 pF pin is kept off the vbp line, so its charge and noise reach the gates through the line's own RC.
xr0 iref vbp vss rhigh w=0.5u l=4u

* reference diode
* 5 um fingers at L = 2 um are the pMOS unit of every vbp copy; two fingers keep VSG near 0.1 V at fast, so
* the diode stays near saturation (4 UT is 0.12 V at 70 C), and at 0.27 V at slow.
xmp0 iref vbp sp0 vdda sg13_lv_pmos w=10u l=2u ng=2
* dummy switches, always on
* The oscillator's IREF source is switched in its source leg, which costs a few mV of VSG at slow, about
* 9 % of its current per 3 mV. The same switch stack at the same current density sits in this leg and in
* the vbn branch, so the drop cancels at every corner.
xmp0sa sp0 vss sp0_1 vdda sg13_lv_pmos w=2u l=0.5u
xmp0sb sp0_1 vss vdda vdda sg13_lv_pmos w=2u l=0.5u

* vbn branch
xmp1 vbn vbp sp1 vdda sg13_lv_pmos w=10u l=2u ng=2
xmp1sa sp1 vss sp1_1 vdda sg13_lv_pmos w=2u l=0.5u
xmp1sb sp1_1 vss vdda vdda sg13_lv_pmos w=2u l=0.5u
* A narrow nMOS 40 um long keeps VGS near 0.1 V at fast, where a wide one leaks 5 nA at VGS = 0 and drops
* out of saturation. The kit's models stop at L = 10 um, so the 40 um device is a stack of four, and every
* copy of vbn is the same stack.
xmn0a vbn vbn vbn_1 vss sg13_lv_nmos w=1u l=10u
xmn0b vbn_1 vbn vbn_2 vss sg13_lv_nmos w=1u l=10u
xmn0c vbn_2 vbn vbn_3 vss sg13_lv_nmos w=1u l=10u
xmn0d vbn_3 vbn vss vss sg13_lv_nmos w=1u l=10u
.ends biasmirror
