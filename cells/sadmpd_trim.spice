* sadmpd_trim: 6-bit sign-magnitude trim current DAC
.subckt sadmpd_trim avdd avss vbp vbpc sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb iup idn

* bit 0
xu0_0  a0_0 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc0_0  b0 vbpc a0_0 avdd sg13_hv_pmos w=1u l=1u
xon0  s  mag0_hb b0 avdd sg13_hv_pmos w=1u l=0.5u
xoff0 avss mag0_h b0 avdd sg13_hv_pmos w=1u l=0.5u

* bit 1
xu1_0  a1_0 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc1_0  b1 vbpc a1_0 avdd sg13_hv_pmos w=1u l=1u
xu1_1  a1_1 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc1_1  b1 vbpc a1_1 avdd sg13_hv_pmos w=1u l=1u
xon1  s  mag1_hb b1 avdd sg13_hv_pmos w=1u l=0.5u
xoff1 avss mag1_h b1 avdd sg13_hv_pmos w=1u l=0.5u

* bit 2
xu2_0  a2_0 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc2_0  b2 vbpc a2_0 avdd sg13_hv_pmos w=1u l=1u
xu2_1  a2_1 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc2_1  b2 vbpc a2_1 avdd sg13_hv_pmos w=1u l=1u
xu2_2  a2_2 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc2_2  b2 vbpc a2_2 avdd sg13_hv_pmos w=1u l=1u
xu2_3  a2_3 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc2_3  b2 vbpc a2_3 avdd sg13_hv_pmos w=1u l=1u
xon2  s  mag2_hb b2 avdd sg13_hv_pmos w=1u l=0.5u
xoff2 avss mag2_h b2 avdd sg13_hv_pmos w=1u l=0.5u

* bit 3
xu3_0  a3_0 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_0  b3 vbpc a3_0 avdd sg13_hv_pmos w=1u l=1u
xu3_1  a3_1 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_1  b3 vbpc a3_1 avdd sg13_hv_pmos w=1u l=1u
xu3_2  a3_2 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_2  b3 vbpc a3_2 avdd sg13_hv_pmos w=1u l=1u
xu3_3  a3_3 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_3  b3 vbpc a3_3 avdd sg13_hv_pmos w=1u l=1u
xu3_4  a3_4 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_4  b3 vbpc a3_4 avdd sg13_hv_pmos w=1u l=1u
xu3_5  a3_5 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_5  b3 vbpc a3_5 avdd sg13_hv_pmos w=1u l=1u
xu3_6  a3_6 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_6  b3 vbpc a3_6 avdd sg13_hv_pmos w=1u l=1u
xu3_7  a3_7 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc3_7  b3 vbpc a3_7 avdd sg13_hv_pmos w=1u l=1u
xon3  s  mag3_hb b3 avdd sg13_hv_pmos w=1u l=0.5u
xoff3 avss mag3_h b3 avdd sg13_hv_pmos w=1u l=0.5u

* bit 4
xu4_0  a4_0 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_0  b4 vbpc a4_0 avdd sg13_hv_pmos w=1u l=1u
xu4_1  a4_1 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_1  b4 vbpc a4_1 avdd sg13_hv_pmos w=1u l=1u
xu4_2  a4_2 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_2  b4 vbpc a4_2 avdd sg13_hv_pmos w=1u l=1u
xu4_3  a4_3 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_3  b4 vbpc a4_3 avdd sg13_hv_pmos w=1u l=1u
xu4_4  a4_4 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_4  b4 vbpc a4_4 avdd sg13_hv_pmos w=1u l=1u
xu4_5  a4_5 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_5  b4 vbpc a4_5 avdd sg13_hv_pmos w=1u l=1u
xu4_6  a4_6 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_6  b4 vbpc a4_6 avdd sg13_hv_pmos w=1u l=1u
xu4_7  a4_7 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_7  b4 vbpc a4_7 avdd sg13_hv_pmos w=1u l=1u
xu4_8  a4_8 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_8  b4 vbpc a4_8 avdd sg13_hv_pmos w=1u l=1u
xu4_9  a4_9 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_9  b4 vbpc a4_9 avdd sg13_hv_pmos w=1u l=1u
xu4_10  a4_10 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_10  b4 vbpc a4_10 avdd sg13_hv_pmos w=1u l=1u
xu4_11  a4_11 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_11  b4 vbpc a4_11 avdd sg13_hv_pmos w=1u l=1u
xu4_12  a4_12 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_12  b4 vbpc a4_12 avdd sg13_hv_pmos w=1u l=1u
xu4_13  a4_13 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_13  b4 vbpc a4_13 avdd sg13_hv_pmos w=1u l=1u
xu4_14  a4_14 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_14  b4 vbpc a4_14 avdd sg13_hv_pmos w=1u l=1u
xu4_15  a4_15 vbp avdd avdd sg13_hv_pmos w=1u l=4.7u
xc4_15  b4 vbpc a4_15 avdd sg13_hv_pmos w=1u l=1u
xon4  s  mag4_hb b4 avdd sg13_hv_pmos w=1u l=0.5u
xoff4 avss mag4_h b4 avdd sg13_hv_pmos w=1u l=0.5u

* sign steering
xsup  iup sgn_h  s avdd sg13_hv_pmos w=2u l=0.5u
xsdn  idn sgn_hb s avdd sg13_hv_pmos w=2u l=0.5u
.ends sadmpd_trim
