* sadmpd_fb: transimpedance feedback network
.subckt sadmpd_fb out pd avss
xrf   out  pd   avss rppd w=1u l=76u b=0
xcf   out  pd   cap_cmim w=57u l=57u
.ends sadmpd_fb
