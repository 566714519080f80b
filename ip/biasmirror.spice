* Bias mirror
.subckt biasmirror iref vbp vbn vdda vss

* pin isolation
* The bench's 0.2 pF pin is kept off the vbp line, so its charge and noise reach the gates through the line's own RC.
xr0 iref vbp vss rhigh w=0.5u l=4u

* reference diode
* 5 um fingers at L = 2 um are the pMOS unit of every vbp copy; two fingers keep VSG near 0.1 V at fast, so
* the diode stays saturated (4 UT is 0.12 V at 70 C), and at 0.27 V at slow.
xmp0 iref vbp vdda vdda sg13_lv_pmos w=10u l=2u ng=2

* vbn branch
xmp1 vbn vbp vdda vdda sg13_lv_pmos w=10u l=2u ng=2
* A narrow long nMOS keeps VGS near 0.1 V at fast, where a wide one leaks 5 nA at VGS = 0 and drops out of saturation.
xmn0 vbn vbn vss vss sg13_lv_nmos w=1u l=40u
.ends biasmirror
