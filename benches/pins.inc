* sadmpd pins: steady supplies, and the logic pins through 1 kOhm from {vddd} levels
.param vddd=1.2 iph=5u en_v=1 gain=0 code=0
.param tsgn={code < 0 ? 1 : 0} tmag={abs(code)}

vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {vddd}

ven    ens   0 {en_v*vddd}
ren    ens   en 1k
vgain  gs    0 {gain*vddd}
rgain  gs    gain 1k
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
