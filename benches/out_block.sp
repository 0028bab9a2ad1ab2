* sadmpd_out block: unity-gain frequency from o1 to oa into the feedback block and the ADC
.include ../cells/sadmpd_bias.spice
.include ../cells/sadmpd_fb.spice

vavdd  avdd  0 {vdd}

* bias generator from the ibias pin, enabled
ibias  avdd  ibias 10u
rbias  avdd  ibias 10Meg
cbias  ibias 0     1p
xbias  avdd 0 ibias avdd 0 vbp vbpc vbnc vbn sadmpd_bias

* OTA output: a source behind the OTA's output resistance (45 MOhm, ota_block at tt)
vo1    o1s   0    dc 2.5 ac 1
ro1    o1s   o1   45Meg

* The Miller capacitor's return, the OTA's n6, is the cascode's source, held at AC ground here
xdut avdd 0 o1 0 oa vbn avdd 0 sadmpd_out

* feedback block in the low range, the ADC input on its sense output, and the
* photodiode's 10 pF on pd
vref   ref   0    1.2
xfb    avdd  0    oa out pd 0 avdd ref 0 clamp sadmpd_fb
cadc   out   0    2p
cpd    pd    0    10p

.control
save o1 oa

* o1 level that puts oa at the 1.2 V it holds with no light
dc vo1 1.5 3.2 1m
meas dc o1_v when v(oa) = 1.2
print o1_v
alter vo1 dc = $&o1_v

ac dec 50 1k 1g
let stage_db = db(v(oa) / v(o1))
meas ac gain_db find stage_db at = 1k
meas ac ugf when stage_db = 0 fall = 1
let ugf_mhz = ugf / 1e6
print ugf_mhz gain_db
.endc
.end
