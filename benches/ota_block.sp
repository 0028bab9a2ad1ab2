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

xdut avdd 0 inp inn o1 iup idn vbp vbpc vbnc sadmpd_ota

* load: the output stage itself, enabled, with its Miller network on o1
xload  avdd 0 o1 outl vbn avdd 0 sadmpd_out

* DC loop from outl back to inp, which puts outl at ref and o1 where the output PMOS
* carries the sink current. From 1 uHz up, inp follows the stimulus and outl is held,
* so o1 drives Cc into AC ground, the load that gm1 / Cc assumes.
rloop  outl  inp  1G
cin    inp   stim 1
vstim  stim  0    dc 0 ac 1
cout   outl  0    1

* output resistance probe
iprobe 0 o1 dc 0 ac 0

.control
save o1 inp
ac dec 20 1 10meg
let gain_db = db(v(o1) / v(inp))
meas ac gain_dc find gain_db at = 1

* Gain-bandwidth read at 100 kHz, a decade or more above the first pole and below the
* Miller zero at every corner. The crossing of o1 itself is no measure here, because
* past the zero the Miller network looks like its 3.9 kOhm resistor and o1 levels off
* near unity gain.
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
