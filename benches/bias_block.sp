* sadmpd_bias block: tail and sink currents that the generator sets in the OTA and the output stage
.include ../cells/sadmpd_out.spice
.include ../cells/sadmpd_trim.spice

vavdd  avdd  0 {vdd}

* ibias pin, enabled
ibias  avdd  ibias 10u
rbias  avdd  ibias 10Meg
cbias  ibias 0     1p
xdut   avdd 0 ibias avdd 0 vbp vbpc vbnc vbn sadmpd_bias

* OTA tail (xmt, xmtc) into cs, held near the input pair's source level
xmt    tc    vbp   avdd avdd sg13_hv_pmos w=48u l=1u ng=6
xmtc   cs    vbpc  tc   avdd sg13_hv_pmos w=48u l=0.5u ng=6
vcs    cs    0     2.0

* the OTA's cascode gates, as gate area only
xm6c   0     vbnc  0    0    sg13_hv_nmos w=10u l=0.5u ng=2
xm5c   0     vbnc  0    0    sg13_hv_nmos w=10u l=0.5u ng=2
xm7c   avdd  vbpc  avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4
xm8c   avdd  vbpc  avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4

* output stage with its PMOS held off, so the source on oa takes the sink alone
vo1    o1    0     {vdd}
voa    oa    0     1.2
xout   avdd 0 o1 0 oa vbn avdd 0 sadmpd_out

* DAC at code 0, its outputs at the NMOS mirror inputs' level
vmag   magb  0     {vdd}
vmir   mir   0     0.8
xtrim  avdd 0 vbp vbpc 0 avdd 0 0 0 0 0 magb magb magb magb magb mir mir sadmpd_trim

.control
op
let tail_ua = i(vcs) * 1e6
let sink_ua = -i(voa) * 1e6
print tail_ua sink_ua
.endc
.end
