* sadmpd_bias: cascode bias generator fed by ibias
.subckt sadmpd_bias avdd avss ibias en_h en_hb vbp vbpc vbnc vbn

* reference stack, 10 uA into the pin: diode xmr under the cascode diode xmrc, so the
* pin sits two VGS up and serves as the NMOS cascode gate below
xmrc   ibias ibias vbn   avss sg13_hv_nmos w=4u l=2u
xmr    vbn    vbn    avss avss sg13_hv_nmos w=4u l=2u

* power-down: vbn to avss turns every NMOS mirror and the output sink off, while
* the pin current still has a path through xmrc
xmroff vbn    en_hb avss avss sg13_hv_nmos w=1u l=0.5u

* vbp: 10 uA, cascoded at both ends, into a cascoded PMOS diode a third of the OTA
* tail (w=48u l=1u ng=6 under w=48u l=0.5u ng=6), so the tail copies 3x within 2%
xmn1   n1   vbn   avss avss sg13_hv_nmos w=4u l=2u
xmn1c  vbp  ibias n1   avss sg13_hv_nmos w=4u l=2u
xmpbc  vbp  vbpc  pc1  avdd sg13_hv_pmos w=16u l=0.5u ng=2
xmpb   pc1  vbp   avdd avdd sg13_hv_pmos w=16u l=1u ng=2
xpoff  vbp  en_h  avdd avdd sg13_hv_pmos w=1u l=0.5u
xpc1off pc1 en_h  avdd avdd sg13_hv_pmos w=1u l=0.5u

* vbpc: 5 uA into a long PMOS diode, about one VDSAT below the cascode sources
xmn2   n2   vbn   avss avss sg13_hv_nmos w=2u l=2u
xmn2c  vbpc ibias n2   avss sg13_hv_nmos w=2u l=2u
xmpc   vbpc vbpc  avdd avdd sg13_hv_pmos w=2u l=1.4u
xpcoff vbpc en_h  avdd avdd sg13_hv_pmos w=1u l=0.5u

* vbnc: 5 uA from the vbp mirror into a long NMOS diode
xmp3   vbnc vbp   avdd avdd sg13_hv_pmos w=8u l=1u
xmnc   vbnc vbnc  avss avss sg13_hv_nmos w=1.2u l=10u
xncoff vbnc en_hb avss avss sg13_hv_nmos w=1u l=0.5u
.ends sadmpd_bias
