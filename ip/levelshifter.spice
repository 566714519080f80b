* Level shifter
.subckt levelshifter y yb dout vbn enb vddd vss

* power-down header and clamp
* Off, y and yb both fall to 0 V and the input pair leaks nanoamps at fast with VGS = 0, so the whole
* shifter hangs from one header, whose 2 um length keeps its own leakage near 30 pA at fast and 1.32 V.
* The clamp holds dout low whenever enb is high, also with vdda down. It is minimum size, because off
* its gate sits at 1.32 V over an inverted channel and draws gate current.
xheader rail enb vddd vddd sg13_lv_pmos w=0.5u l=2u
xclamp dout enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* holders, 2 IREF each
* W/L of 0.05 is twice that of the bias mirror's vbn stack. Each holder's source is the other input, so it
* passes 2 IREF only while that input is low and is off with VGS near -vdda otherwise. They are single
* devices because a stack of 80 um2 on sense and inner stored charge that leaked back for microseconds
* after each edge and cost 25 fJ at fast.
xmls sense vbn y vss sg13_lv_nmos w=0.5u l=10u
xmli inner vbn yb vss sg13_lv_nmos w=0.5u l=10u

* Wilson mirror
* The mirror multiplies the leakage on sense and inner by 1 + r, so r = 1. At 0.4 um the diode and xmp3
* still charge inner quickly at ss, 0 C and 1.08 V; at 0.3 um the fall at vdda 0.44 V moved 8 ns with vddd.
xmp2 diode diode rail vddd sg13_lv_pmos w=0.4u l=0.3u
xmp1 sense diode rail vddd sg13_lv_pmos w=0.4u l=0.3u
xmp3 inner sense diode vddd sg13_lv_pmos w=0.4u l=0.3u

* input pair, gate on one input and source on the other
* Each conducts only while its gate input is above its source input, so both edges are set by y itself
* and the off device sits at VGS near -vdda, which leaks nothing at fast. L = 0.5 um gives the most current
* per gate area at 0.25 V at slow, because this kit's nMOS has its highest threshold at the shortest
* length. Wider devices load y and yb, whose edges take 150 to 250 ns at slow, and move the delays more
* than they gain.
xmdr inner y yb vss sg13_lv_nmos w=0.35u l=0.5u
xmdf sense yb y vss sg13_lv_nmos w=0.35u l=0.5u

* inner release
* Pulls inner down once sense passes its own threshold, which does not follow vddd. Without it the rise
* waits for sense to reach vddd - 0.75 V, and the skew at slow moved 22 ns between vddd of 1.08 and
* 1.32 V; with it, 3 ns. Minimum size keeps sense light. The source is on yb because a source on vss held
* inner low against the backward current through xmdr and stopped the input inverters at slow.
xmsi inner sense yb vss sg13_lv_nmos w=0.15u l=0.13u

* output inverter
* The inner node settles one diode drop below vddd, so the pull-up is a long stacked pair that stays off there.
xmp4 pull_up inner rail vddd sg13_lv_pmos w=0.2u l=0.5u
xmp5 dout inner pull_up vddd sg13_lv_pmos w=0.2u l=0.5u
* Stacked minimum devices leak about 0.2 nA at fast and still pull 12 fF down in a few ns.
xmn4 dout inner pull_down vss sg13_lv_nmos w=0.15u l=0.13u
xmn5 pull_down inner vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends levelshifter
