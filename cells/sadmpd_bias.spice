* sadmpd_bias: cascode bias generator fed by ibias
.subckt sadmpd_bias avdd avss ibias en_h en_hb vbp vbpc vbnc vbn

* reference diode, 10 uA from the pin
xmr   ibias ibias avss avss sg13_hv_nmos w=4u l=2u
xmroff ibias en_hb avss avss sg13_hv_nmos w=1u l=0.5u
xrvbn ibias vbn  avss rppd w=1u l=10u b=0

* vbp: 10 uA into a PMOS diode scaled to the tail
xmn1  nv1  vbn  avss avss sg13_hv_nmos w=4u l=2u
xsw1  vbp  en_h nv1  avss sg13_hv_nmos w=2u l=0.5u
xmpb  vbp  vbp  avdd avdd sg13_hv_pmos w=16u l=1u ng=2
xpoff vbp  en_h avdd avdd sg13_hv_pmos w=1u l=0.5u

* vbpc: 5 uA into a weak PMOS diode
xmn2  nv2  vbn  avss avss sg13_hv_nmos w=2u l=2u
xsw2  vbpc en_h nv2  avss sg13_hv_nmos w=2u l=0.5u
xmpc  vbpc vbpc avdd avdd sg13_hv_pmos w=2u l=1.4u
xpcoff vbpc en_h avdd avdd sg13_hv_pmos w=1u l=0.5u

* vbnc: 5 uA from the vbp mirror into a weak NMOS diode
xmp3  vbnc vbp  avdd avdd sg13_hv_pmos w=8u l=1u
xmnc  vbnc vbnc avss avss sg13_hv_nmos w=1.2u l=10u
xncoff vbnc en_hb avss avss sg13_hv_nmos w=1u l=0.5u
.ends sadmpd_bias
