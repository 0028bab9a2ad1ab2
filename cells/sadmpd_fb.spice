* sadmpd_fb: transimpedance feedback network
.subckt sadmpd_fb out pd avss

* 20.0 kOhm at tt with both heads; 22.3k at ss_hot and 17.8k at ff_cold
xrf   out  pd   avss rppd w=1u l=77.6u b=0

* Cf 4.9 pF, sets the feedback zero near 1.6 MHz
xcf   out  pd   cap_cmim w=57u l=57u
.ends sadmpd_fb
