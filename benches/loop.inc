* sadmpd loop harness: the channel with its loop opened between out and fb
.param vddd=1.2 iph=5u en_v=1 code=0
.param tsgn={code < 0 ? 1 : 0} tmag={abs(code)}

* Keep the wiring and wire loads in step with cells/sadmpd.spice. Only the
* feedback network's out terminal moves to its own net (fbo), so the probe can
* sit between the output stage and the network.
.subckt sadmpd_loop avdd avss dvdd ibias ref pd out fbo en trim5 trim4 trim3 trim2 trim1 trim0

xlvl  avdd avss dvdd en trim5 trim4 trim3 trim2 trim1 trim0 en_h en_hb sgn_h sgn_hb
+     mag4_h mag3_h mag2_h mag1_h mag0_h mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb sadmpd_lvl
xbias avdd avss ibias en_h en_hb vbp vbpc vbnc vbn sadmpd_bias
xtrim avdd avss vbp vbpc sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h
+     mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb iup idn sadmpd_trim
xota  avdd avss pd ref o1 iup idn vbp vbpc vbnc sadmpd_ota
xout  avdd avss o1 out vbn en_h en_hb sadmpd_out
xfb   fbo pd avss sadmpd_fb

* wire loads
cw_pd    pd    avss 60f
cw_ref   ref   avss 40f
cw_out   out   avss 60f
cw_o1    o1    avss 30f
cw_iup   iup   avss 20f
cw_idn   idn   avss 20f
cw_vbp   vbp   avss 40f
cw_vbpc  vbpc  avss 40f
cw_vbnc  vbnc  avss 40f
cw_vbn   vbn   avss 40f
cw_en    en_h  avss 30f
.ends sadmpd_loop

* the chip's bias block
.include biasfix.inc
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out fbo en trim5 trim4 trim3 trim2 trim1 trim0 sadmpd_loop

vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {vddd}

* logic pins through 1 kOhm
ven    ens   0 {en_v*vddd}
ren    ens   en 1k
vt5    t5s   0 {tsgn*vddd}
rt5    t5s   trim5 1k
vt4    t4s   0 {floor(tmag/16)*vddd}
rt4    t4s   trim4 1k
vt3    t3s   0 {(floor(tmag/8)-2*floor(tmag/16))*vddd}
rt3    t3s   trim3 1k
vt2    t2s   0 {(floor(tmag/4)-2*floor(tmag/8))*vddd}
rt2    t2s   trim2 1k
vt1    t1s   0 {(floor(tmag/2)-2*floor(tmag/4))*vddd}
rt1    t1s   trim1 1k
vt0    t0s   0 {(tmag-2*floor(tmag/2))*vddd}
rt0    t0s   trim0 1k
