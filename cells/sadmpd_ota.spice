* sadmpd_ota: symmetric cascode OTA, PMOS input pair
.subckt sadmpd_ota avdd avss inp inn o1 iup idn vbp vbpc vbnc

* tail, 30 uA
xmt   tc   vbp  avdd avdd sg13_hv_pmos w=48u l=1u ng=4
xmtc  cs   vbpc tc   avdd sg13_hv_pmos w=48u l=1u ng=4

* input pair, inp drives the o1-side mirror
xm1   iup   inp  cs   avdd sg13_hv_pmos w=96u l=0.7u ng=8
xm2   idn   inn  cs   avdd sg13_hv_pmos w=96u l=0.7u ng=8

* NMOS mirrors, K = 1, iup and idn are the diodes
xm4   iup   iup   avss avss sg13_hv_nmos w=26u l=2.3u ng=2
xm6   n6   iup   avss avss sg13_hv_nmos w=26u l=2.3u ng=2
xm6c  o1   vbnc n6   avss sg13_hv_nmos w=26u l=1u ng=2
xm3   idn   idn   avss avss sg13_hv_nmos w=26u l=2.3u ng=2
xm5   n5   idn   avss avss sg13_hv_nmos w=26u l=2.3u ng=2
xm5c  p1   vbnc n5   avss sg13_hv_nmos w=26u l=1u ng=2

* PMOS mirror to o1, wide-swing cascode
xm7   n7   p1   avdd avdd sg13_hv_pmos w=24u l=1u ng=2
xm7c  p1   vbpc n7   avdd sg13_hv_pmos w=24u l=1u ng=2
xm8   n8   p1   avdd avdd sg13_hv_pmos w=24u l=1u ng=2
xm8c  o1   vbpc n8   avdd sg13_hv_pmos w=24u l=1u ng=2
.ends sadmpd_ota
