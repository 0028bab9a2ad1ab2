* sadmpd_ota block: open-loop gain-bandwidth into the output stage
.include ../cells/sadmpd_bias.spice
.include ../cells/sadmpd_out.spice

vavdd  avdd  0 {vdd}

* bias generator from the ibias pin, enabled
ibias  avdd  ibias 10u
rbias  avdd  ibias 10Meg
cbias  ibias 0     1p
xbias  avdd 0 ibias avdd 0 vbp vbpc vbnc vbn sadmpd_bias

* ref through its source impedance
vref   refs  0 1.2
rref   refs  inn 10k

xdut avdd 0 inp inn o1 n6 iup idn vbp vbpc vbnc sadmpd_ota

* load: the output stage itself, enabled, its Miller capacitor returned to n6
xload  avdd 0 o1 n6 outl vbn avdd 0 sadmpd_out

* DC loop from outl back to inp, which puts outl at ref and o1 where the output PMOS
* carries the sink current. From 1 uHz up, inp follows the stimulus. The first stage's
* current reaches o1 and the output stage returns it through Cc and the cascode, so
* outl moves as gm1 / (s Cc) with the ADC's 2 pF on it.
rloop  outl  inp  1G
cin    inp   stim 1
vstim  stim  0    dc 0 ac 1
cout   outl  0    2p

* output resistance probe
iprobe 0 o1 dc 0 ac 0

.control
save o1 outl inp
ac dec 20 1 10meg
let gain_db = db(v(outl) / v(inp))
meas ac gain_dc find gain_db at = 1

* Gain-bandwidth read at 100 kHz, a decade or more above the first pole and well below
* the output pole at every corner
meas ac gain_100k find gain_db at = 100k
let gbw_mhz = 0.1 * 10 ^ (gain_100k / 20)
print gbw_mhz gain_dc

* output resistance at 1 Hz, where Cc is still about 30 GOhm
alter vstim acmag = 0
alter iprobe acmag = 1
ac lin 1 1 1
let rout_mohm = mag(v(o1)) / 1e6

print rout_mohm
.endc
.end
