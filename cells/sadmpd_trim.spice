* sadmpd_trim: 6-bit sign-magnitude trim current DAC
.subckt sadmpd_trim avdd avss vbp vbpc sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h
+ mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb iup idn

* The LSB source is a column of eight 1.5u x 1u segments (12 um2 of gate, about 130 nA),
* not one long device. With the tail's own 1 um length its short-channel terms track the
* tail over process and cancel most of the drift of gm1, so the step stays near 0.44 mV
* at tt, ss and ff. Bit b repeats the column 2^b times, and the columns of a bit share
* their inner nodes, which keeps the sparse solver fast and changes no nominal current.

* bit 0, cascode at the tail cascode's current density
xu0_0_0 n0_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_1 n0_2  vbp n0_1  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_2 n0_3  vbp n0_2  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_3 n0_4  vbp n0_3  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_4 n0_5  vbp n0_4  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_5 n0_6  vbp n0_5  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_6 n0_7  vbp n0_6  avdd sg13_hv_pmos w=1.5u l=1u
xu0_0_7 a0    vbp n0_7  avdd sg13_hv_pmos w=1.5u l=1u
xc0 d0 vbpc a0 avdd sg13_hv_pmos w=1u l=2u

* bit 1
xu1_0_0 n1_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_1 n1_2  vbp n1_1  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_2 n1_3  vbp n1_2  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_3 n1_4  vbp n1_3  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_4 n1_5  vbp n1_4  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_5 n1_6  vbp n1_5  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_6 n1_7  vbp n1_6  avdd sg13_hv_pmos w=1.5u l=1u
xu1_0_7 a1    vbp n1_7  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_0 n1_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_1 n1_2  vbp n1_1  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_2 n1_3  vbp n1_2  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_3 n1_4  vbp n1_3  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_4 n1_5  vbp n1_4  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_5 n1_6  vbp n1_5  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_6 n1_7  vbp n1_6  avdd sg13_hv_pmos w=1.5u l=1u
xu1_1_7 a1    vbp n1_7  avdd sg13_hv_pmos w=1.5u l=1u
xc1 d1 vbpc a1 avdd sg13_hv_pmos w=2u l=2u

* bit 2
xu2_0_0 n2_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_1 n2_2  vbp n2_1  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_2 n2_3  vbp n2_2  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_3 n2_4  vbp n2_3  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_4 n2_5  vbp n2_4  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_5 n2_6  vbp n2_5  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_6 n2_7  vbp n2_6  avdd sg13_hv_pmos w=1.5u l=1u
xu2_0_7 a2    vbp n2_7  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_0 n2_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_1 n2_2  vbp n2_1  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_2 n2_3  vbp n2_2  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_3 n2_4  vbp n2_3  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_4 n2_5  vbp n2_4  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_5 n2_6  vbp n2_5  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_6 n2_7  vbp n2_6  avdd sg13_hv_pmos w=1.5u l=1u
xu2_1_7 a2    vbp n2_7  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_0 n2_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_1 n2_2  vbp n2_1  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_2 n2_3  vbp n2_2  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_3 n2_4  vbp n2_3  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_4 n2_5  vbp n2_4  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_5 n2_6  vbp n2_5  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_6 n2_7  vbp n2_6  avdd sg13_hv_pmos w=1.5u l=1u
xu2_2_7 a2    vbp n2_7  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_0 n2_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_1 n2_2  vbp n2_1  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_2 n2_3  vbp n2_2  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_3 n2_4  vbp n2_3  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_4 n2_5  vbp n2_4  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_5 n2_6  vbp n2_5  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_6 n2_7  vbp n2_6  avdd sg13_hv_pmos w=1.5u l=1u
xu2_3_7 a2    vbp n2_7  avdd sg13_hv_pmos w=1.5u l=1u
xc2 d2 vbpc a2 avdd sg13_hv_pmos w=4u l=2u

* bit 3
xu3_0_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_0_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_1_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_2_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_3_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_4_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_5_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_6_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_0 n3_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_1 n3_2  vbp n3_1  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_2 n3_3  vbp n3_2  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_3 n3_4  vbp n3_3  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_4 n3_5  vbp n3_4  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_5 n3_6  vbp n3_5  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_6 n3_7  vbp n3_6  avdd sg13_hv_pmos w=1.5u l=1u
xu3_7_7 a3    vbp n3_7  avdd sg13_hv_pmos w=1.5u l=1u
xc3 d3 vbpc a3 avdd sg13_hv_pmos w=8u l=2u ng=2

* bit 4
xu4_0_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_0_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_1_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_2_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_3_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_4_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_5_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_6_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_7_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_8_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_9_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_10_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_11_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_12_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_13_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_14_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_0 n4_1  vbp avdd  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_1 n4_2  vbp n4_1  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_2 n4_3  vbp n4_2  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_3 n4_4  vbp n4_3  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_4 n4_5  vbp n4_4  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_5 n4_6  vbp n4_5  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_6 n4_7  vbp n4_6  avdd sg13_hv_pmos w=1.5u l=1u
xu4_15_7 a4    vbp n4_7  avdd sg13_hv_pmos w=1.5u l=1u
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
