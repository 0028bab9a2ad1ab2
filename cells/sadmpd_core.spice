* sadmpd_core: the analog channel of sadmpd, without the trim register

* The output stage drives oa and the feedback block's force switches take force;
* sadmpd joins the two, and the stability bench opens the loop between them.
.subckt sadmpd_core avdd avss dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0
+ oa force

xlvl  avdd avss dvdd en gain trim5 trim4 trim3 trim2 trim1 trim0 en_h en_hb gain_h gain_hb
+     sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb
+     sadmpd_lvl
xbias avdd avss ibias en_h en_hb vbp vbpc vbnc vbn sadmpd_bias
xtrim avdd avss vbp vbpc sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h
+     mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb iup idn sadmpd_trim
xota  avdd avss pd ref o1 n6 iup idn vbp vbpc vbnc sadmpd_ota
xout  avdd avss o1 n6 oa vbn en_h en_hb sadmpd_out
xfb   avdd avss force out pd gain_h gain_hb ref en_hb clamp sadmpd_fb

* estimated wire loads of the routed nets
cw_pd    pd    avss 60f
cw_ref   ref   avss 40f
cw_out   out   avss 60f
cw_oa    oa    avss 30f
cw_o1    o1    avss 30f
cw_iup   iup   avss 20f
cw_idn   idn   avss 20f
cw_vbp   vbp   avss 40f
cw_vbpc  vbpc  avss 40f
cw_vbnc  vbnc  avss 40f
cw_vbn   vbn   avss 40f
cw_en    en_h  avss 30f
cw_gain  gain_h  avss 30f
cw_gainb gain_hb avss 30f
.ends sadmpd_core
