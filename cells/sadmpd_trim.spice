* sadmpd_trim: 6-bit sign-magnitude trim current DAC
.subckt sadmpd_trim avdd avss vbp vbpc sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h
+ mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb iup idn

* The LSB source is a column of eight 1.5u x 1u segments (12 um2 of gate, about 130 nA),
* not one long device. With the tail's own 1 um length its short-channel terms track the
* tail over process and cancel most of the drift of gm1, so the step stays near 0.44 mV
* at tt, ss and ff. Bit b is 2^b such columns side by side, written as one column of
* 2^b-finger segments: the kit draws mismatch once a device, scaled by its whole area,
* which matches 2^b separate columns, and the solver sees 40 devices instead of 248.

* bit 0, cascode at the tail cascode's current density
xu0_0 n0_1 vbp avdd avdd sg13_hv_pmos w=1.5u l=1u
xu0_1 n0_2 vbp n0_1 avdd sg13_hv_pmos w=1.5u l=1u
xu0_2 n0_3 vbp n0_2 avdd sg13_hv_pmos w=1.5u l=1u
xu0_3 n0_4 vbp n0_3 avdd sg13_hv_pmos w=1.5u l=1u
xu0_4 n0_5 vbp n0_4 avdd sg13_hv_pmos w=1.5u l=1u
xu0_5 n0_6 vbp n0_5 avdd sg13_hv_pmos w=1.5u l=1u
xu0_6 n0_7 vbp n0_6 avdd sg13_hv_pmos w=1.5u l=1u
xu0_7 a0 vbp n0_7 avdd sg13_hv_pmos w=1.5u l=1u
xc0 d0 vbpc a0 avdd sg13_hv_pmos w=1u l=2u

* bit 1
xu1_0 n1_1 vbp avdd avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_1 n1_2 vbp n1_1 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_2 n1_3 vbp n1_2 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_3 n1_4 vbp n1_3 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_4 n1_5 vbp n1_4 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_5 n1_6 vbp n1_5 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_6 n1_7 vbp n1_6 avdd sg13_hv_pmos w=3u l=1u ng=2
xu1_7 a1 vbp n1_7 avdd sg13_hv_pmos w=3u l=1u ng=2
xc1 d1 vbpc a1 avdd sg13_hv_pmos w=2u l=2u

* bit 2
xu2_0 n2_1 vbp avdd avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_1 n2_2 vbp n2_1 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_2 n2_3 vbp n2_2 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_3 n2_4 vbp n2_3 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_4 n2_5 vbp n2_4 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_5 n2_6 vbp n2_5 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_6 n2_7 vbp n2_6 avdd sg13_hv_pmos w=6u l=1u ng=4
xu2_7 a2 vbp n2_7 avdd sg13_hv_pmos w=6u l=1u ng=4
xc2 d2 vbpc a2 avdd sg13_hv_pmos w=4u l=2u

* bit 3
xu3_0 n3_1 vbp avdd avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_1 n3_2 vbp n3_1 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_2 n3_3 vbp n3_2 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_3 n3_4 vbp n3_3 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_4 n3_5 vbp n3_4 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_5 n3_6 vbp n3_5 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_6 n3_7 vbp n3_6 avdd sg13_hv_pmos w=12u l=1u ng=8
xu3_7 a3 vbp n3_7 avdd sg13_hv_pmos w=12u l=1u ng=8
xc3 d3 vbpc a3 avdd sg13_hv_pmos w=8u l=2u ng=2

* bit 4
xu4_0 n4_1 vbp avdd avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_1 n4_2 vbp n4_1 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_2 n4_3 vbp n4_2 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_3 n4_4 vbp n4_3 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_4 n4_5 vbp n4_4 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_5 n4_6 vbp n4_5 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_6 n4_7 vbp n4_6 avdd sg13_hv_pmos w=24u l=1u ng=16
xu4_7 a4 vbp n4_7 avdd sg13_hv_pmos w=24u l=1u ng=16
xc4 d4 vbpc a4 avdd sg13_hv_pmos w=16u l=2u ng=4

* Steering to the sign switches, or to avss while off. NMOS, because the mirror inputs
* sit near 0.7 V, where a PMOS switch would need its source well above them.
xon0  s    mag0_h  d0 avss sg13_hv_nmos w=1u l=0.5u
xoff0 avss mag0_hb d0 avss sg13_hv_nmos w=1u l=0.5u
xon1  s    mag1_h  d1 avss sg13_hv_nmos w=1u l=0.5u
xoff1 avss mag1_hb d1 avss sg13_hv_nmos w=1u l=0.5u
xon2  s    mag2_h  d2 avss sg13_hv_nmos w=1u l=0.5u
xoff2 avss mag2_hb d2 avss sg13_hv_nmos w=1u l=0.5u
xon3  s    mag3_h  d3 avss sg13_hv_nmos w=1u l=0.5u
xoff3 avss mag3_hb d3 avss sg13_hv_nmos w=1u l=0.5u
xon4  s    mag4_h  d4 avss sg13_hv_nmos w=1u l=0.5u
xoff4 avss mag4_hb d4 avss sg13_hv_nmos w=1u l=0.5u

* sign, low raises out
xsup iup sgn_hb s avss sg13_hv_nmos w=2u l=0.5u
xsdn idn sgn_h  s avss sg13_hv_nmos w=2u l=0.5u
.ends sadmpd_trim
