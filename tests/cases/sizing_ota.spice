* sizing test case: symmetric OTA with round sizes
.subckt sadmpd_ota avdd avss inp inn o1 n6 iup idn vbp vbpc vbnc

xmt   tc   vbp  avdd avdd sg13_hv_pmos w=20u l=1u ng=2
xmtc  cs   vbpc tc   avdd sg13_hv_pmos w=20u l=0.5u ng=2

xm1   iup  inp  cs   cs   sg13_hv_pmos w=100u l=1u ng=10
xm2   idn  inn  cs   cs   sg13_hv_pmos w=100u l=1u ng=10

xm4   iup  iup  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm6   n6   iup  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm3   idn  idn  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm5   n5   idn  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm6c  o1   vbncf n6  avss sg13_hv_nmos w=10u l=0.5u ng=2
xm5c  p1   vbncf n5  avss sg13_hv_nmos w=10u l=0.5u ng=2
xrf   vbnc vbncf avss rppd w=1u l=38.65u b=0
xcf   vbncf avss cap_cmim w=36.5u l=36.5u

xm7   n7   p1   avdd avdd sg13_hv_pmos w=20u l=1u ng=2
xm8   n8   p1   avdd avdd sg13_hv_pmos w=20u
+ l=1u ng=2
xm7c  p1   vbpc n7   avdd sg13_hv_pmos w=40u l=0.5u ng=4
xm8c  o1   vbpc n8   avdd sg13_hv_pmos w=40u l=0.5u ng=4
.ends sadmpd_ota
