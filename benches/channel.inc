* sadmpd harness: fixture with steady supplies and logic pins
.param vddd=1.2 iph=5u en_v=1 code=0
.param tsgn={code < 0 ? 1 : 0} tmag={abs(code)}
.include fixture.inc

* Some mismatch seeds end in NaN from the all-zero start, through every stepping
* method, with a singular matrix at the rppd internal nodes. A start near the
* working point avoids it (the 1 TOhm node shunt of the configuration helps too).
* The solution is unique because every latch is forced by a driven pin.
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.vbp)={vdd-1} v(xdut.o1)={vdd-1}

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
