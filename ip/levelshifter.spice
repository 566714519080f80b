* Level shifter
.subckt levelshifter y yb dout vbn vddd vss

* sense pull-down, limited to 2 IREF
* Narrower than the inner stack, so it conducts only near the top of yb's slow rise at slow. That delays
* the fall of dout by about as much as the slow rise of y delays its rise.
xmns1 sense yb sense_1 vss sg13_lv_nmos w=0.3u l=0.5u
xmns2 sense_1 yb sense_2 vss sg13_lv_nmos w=0.3u l=0.5u
xmns3 sense_2 yb sense_3 vss sg13_lv_nmos w=0.3u l=0.5u
xmns4 sense_3 yb sense_limit vss sg13_lv_nmos w=0.3u l=0.5u
* The limiter must stay below the input stack. Placed above it, its channel charge loaded sense with
* about 30 fF and each edge took microseconds. Below it, its drain charge pulls sense down at each edge.
* two vbn units
xmls1 sense_limit vbn sense_limit_1 vss sg13_lv_nmos w=2u l=10u ng=2
xmls2 sense_limit_1 vbn sense_limit_2 vss sg13_lv_nmos w=2u l=10u ng=2
xmls3 sense_limit_2 vbn sense_limit_3 vss sg13_lv_nmos w=2u l=10u ng=2
xmls4 sense_limit_3 vbn vss vss sg13_lv_nmos w=2u l=10u ng=2

* inner pull-down, limited to 2 IREF
* Four 0.5/0.5 um devices leak 0.5 nA at fast with 1.32 V across them and pass 55 nA at slow.
xmni1 inner y inner_1 vss sg13_lv_nmos w=0.5u l=0.5u
xmni2 inner_1 y inner_2 vss sg13_lv_nmos w=0.5u l=0.5u
xmni3 inner_2 y inner_3 vss sg13_lv_nmos w=0.5u l=0.5u
xmni4 inner_3 y inner_limit vss sg13_lv_nmos w=0.5u l=0.5u
* two vbn units
xmli1 inner_limit vbn inner_limit_1 vss sg13_lv_nmos w=2u l=10u ng=2
xmli2 inner_limit_1 vbn inner_limit_2 vss sg13_lv_nmos w=2u l=10u ng=2
xmli3 inner_limit_2 vbn inner_limit_3 vss sg13_lv_nmos w=2u l=10u ng=2
xmli4 inner_limit_3 vbn vss vss sg13_lv_nmos w=2u l=10u ng=2

* Wilson mirror
* The mirror multiplies the leakage of the off stack by 1 + r with the inner node high and by 1 + 1/r
* with it low, so r = 1 keeps both states under 2 nA at fast. The skew at slow moves by about 40 ns for
* r = 0.95, so xmp1 and xmp2 must be drawn alike.
xmp2 diode diode vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xmp1 sense diode vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xmp3 inner sense diode vddd sg13_lv_pmos w=0.3u l=0.3u

* sense assist
* Pulls sense down once inner starts to rise. Two stacked 0.13 um devices leak 0.09 nA at fast where a
* single one leaks 0.25 nA, because this kit's nMOS has its highest threshold at the shortest length.
xmgs1 sense inner sense_assist_1 vss sg13_lv_nmos w=0.15u l=0.13u
xmgs2 sense_assist_1 inner sense_assist vss sg13_lv_nmos w=0.15u l=0.13u
* 0.5/0.5 um gives about 300 nA at slow and keeps the load on yb small
xmhs sense_assist yb vss vss sg13_lv_nmos w=0.5u l=0.5u

* inner assist, same sizes
xmgi1 inner sense inner_assist_1 vss sg13_lv_nmos w=0.15u l=0.13u
xmgi2 inner_assist_1 sense inner_assist vss sg13_lv_nmos w=0.15u l=0.13u
xmhi inner_assist y vss vss sg13_lv_nmos w=0.5u l=0.5u

* output inverter
* The inner node settles one diode drop below vddd, so the pull-up is a long stacked pair that stays off there.
xmp4 pull_up inner vddd vddd sg13_lv_pmos w=0.2u l=0.5u
xmp5 dout inner pull_up vddd sg13_lv_pmos w=0.2u l=0.5u
* Stacked minimum devices leak about 0.2 nA at fast and still pull 12 fF down in a few ns.
xmn4 dout inner pull_down vss sg13_lv_nmos w=0.15u l=0.13u
xmn5 pull_down inner vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends levelshifter
