* sadmpd_ota: symmetric cascode OTA, PMOS input pair
* Sizes come from sizing/size.py (gm/ID method, K = 1, mirror poles at least 7x gm1 / Cc).
.subckt sadmpd_ota avdd avss inp inn o1 n6 iup idn vbp vbpc vbnc

* tail
* 30 uA, three times the bias diode, so the trim DAC units scale with it
xmt   tc   vbp  avdd avdd sg13_hv_pmos w=48u l=1u ng=6
* wide for a low VSG, which keeps xmt 0.1 V above VDSAT at ss_cold
xmtc  cs   vbpc tc   avdd sg13_hv_pmos w=48u l=0.5u ng=6

* input pair
* gm/ID 19.6 for gm1 294 uS at 15 uA. L stays at 0.8 um because the kit's 3 nm
* length spread adds offset quickly below that. Bulk on cs avoids body effect.
* 16 fingers, so the layout splits each half into four equal units of four.
xm1   iup  inp  cs   cs   sg13_hv_pmos w=260u l=0.8u ng=16
xm2   idn  inn  cs   cs   sg13_hv_pmos w=260u l=0.8u ng=16

* NMOS mirrors
* gm/ID 7.3, the largest area whose pole on iup and idn stays 7.1x above unity gain at ff_cold
xm4   iup  iup  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm6   n6   iup  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm3   idn  idn  avss avss sg13_hv_nmos w=10u l=2u ng=2
xm5   n5   idn  avss avss sg13_hv_nmos w=10u l=2u ng=2

* NMOS cascodes
* short and narrow, to keep junction capacitance off o1 and p1
xm6c  o1   vbncf n6  avss sg13_hv_nmos w=10u l=0.5u ng=2
xm5c  p1   vbncf n5  avss sg13_hv_nmos w=10u l=0.5u ng=2

* Cascode gate filter, 100 kOhm and 2 pF, a pole near 800 kHz. The Miller capacitor holds
* oa on n6 above the loop's bandwidth, so noise and ripple on vbnc reach out there. The
* bias generator's noise on vbnc made 300 uV rms at out at ff_hot, and avdd ripple on it
* cost 4 dB of rejection at 1 MHz in the high range. Ten units of the feedback block's
* 10 kOhm rppd segment.
xrf1  vbnc rf1  avss rppd w=1u l=38.65u b=0
xrf2  rf1  rf2  avss rppd w=1u l=38.65u b=0
xrf3  rf2  rf3  avss rppd w=1u l=38.65u b=0
xrf4  rf3  rf4  avss rppd w=1u l=38.65u b=0
xrf5  rf4  rf5  avss rppd w=1u l=38.65u b=0
xrf6  rf5  rf6  avss rppd w=1u l=38.65u b=0
xrf7  rf6  rf7  avss rppd w=1u l=38.65u b=0
xrf8  rf7  rf8  avss rppd w=1u l=38.65u b=0
xrf9  rf8  rf9  avss rppd w=1u l=38.65u b=0
xrf10 rf9  vbncf avss rppd w=1u l=38.65u b=0
xcf   vbncf avss cap_cmim w=36.5u l=36.5u

* PMOS mirror
* gm/ID 7.2, VDSAT 0.2 V to fit under the shared vbpc; pole 8.1x above unity gain at ff_cold
xm7   n7   p1   avdd avdd sg13_hv_pmos w=20u l=1.3u ng=2
xm8   n8   p1   avdd avdd sg13_hv_pmos w=20u l=1.3u ng=2

* PMOS cascodes
* wide for a low VSG, so xm7 and xm8 keep 0.1 V of margin at ss_cold
xm7c  p1   vbpc n7   avdd sg13_hv_pmos w=40u l=0.5u ng=4
xm8c  o1   vbpc n8   avdd sg13_hv_pmos w=40u l=0.5u ng=4
.ends sadmpd_ota
