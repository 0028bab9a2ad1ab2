* sadmpd startup: power-up and enable settling, and the off state without dvdd
.include ../cells/sadmpd.spice
.param vddd=1.2 gain=0

* Two runs share this circuit. The first raises dvdd, then avdd with en already high, and
* pulses en low from 26 us to 31 us. The second raises avdd without dvdd, then brings
* dvdd in at 8 us and drops it again at 15 us. The times below are those of the first run.
.param dvdd_on=0.1u dvdd_off=100u avdd_on=2u en_off=26u en_on=31u

* supplies
vavdd  avdd  0 pwl(0 0 {avdd_on} 0 {avdd_on+2u} {vdd})
vdvdd  dvdd  0 pwl(0 0 {dvdd_on} 0 {dvdd_on+1u} {vddd} {dvdd_off} {vddd} {dvdd_off+1u} 0)
* the chip's bias block
.include biasfix.inc
* KLU, and steps of 5 ns or less on every supply ramp: with 20 ns or longer steps a step
* could pass over a level-shifter latch snapping on the ramp, and Newton then failed at
* every smaller step on some seeds (design notes, power-ups that stopped at the bias pin).
* The whole macro, with the register's 1740 transistors, made a 5 ns ceiling over the
* whole run cost 510 s at tt, so the ceiling is 20 ns and these sources set a breakpoint
* every 5 ns from the start of each ramp to 0.2 us after its end (design notes, the
* register's cost in every deck). Nothing else is connected to them.
.option klu
vbrka  brka  0 pulse(0 1 {avdd_on} 5n 5n 0 10n 220)
rbrka  brka  0 1meg
vbrkd  brkd  0 pulse(0 1 {dvdd_on} 5n 5n 0 10n 120)
rbrkd  brkd  0 1meg
vbrko  brko  0 pulse(0 1 {dvdd_off} 5n 5n 0 10n 120)
rbrko  brko  0 1meg

* reference, photodiode and ADC load; out settles 100 mV above ref in either range
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {5u / (1 + 9 * gain)}
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 rstb csb sclk sdi sdo sadmpd

* en follows dvdd except for its low pulse, gain follows dvdd at its level; code 0
ven    ens   0 pwl(0 0 {dvdd_on} 0 {dvdd_on+1u} {vddd} {en_off} {vddd} {en_off+1n} 0
+                {en_on} 0 {en_on+1n} {vddd} {dvdd_off} {vddd} {dvdd_off+1u} 0)
ren    ens   en 1k
vtrim  tlow  0 0
vgain  gs    0 pwl(0 0 {dvdd_on} 0 {dvdd_on+1u} {gain*vddd} {dvdd_off} {gain*vddd} {dvdd_off+1u} 0)
rgain  gs    gain 1k
rt5    tlow  trim5 1k
rt4    tlow  trim4 1k
rt3    tlow  trim3 1k
rt2    tlow  trim2 1k
rt1    tlow  trim1 1k
rt0    tlow  trim0 1k

* Serial port as the chip leaves it: rstb from the power-on reset, low while dvdd rises
* and released 0.5 us after, csb high with dvdd, sclk and sdi low
vrstb  rs    0 pwl(0 0 {dvdd_on+1.5u} 0 {dvdd_on+1.501u} {vddd} {dvdd_off} {vddd} {dvdd_off+1n} 0)
rrstb  rs    rstb 1k
vcsb   cs    0 pwl(0 0 {dvdd_on} 0 {dvdd_on+1u} {vddd} {dvdd_off} {vddd} {dvdd_off+1u} 0)
rcsb   cs    csb 1k
rsclk  tlow  sclk 1k
rsdi   tlow  sdi 1k
csdo   sdo   0 1p

.save v(out) v(ref) i(vavdd)

.control
* the 20 ns step ceiling of the note above; the settling time below is read to the
* nearest time point, 20 ns or less after the ramps
tran 5n 55u 0 20n
let vo = v(out) - v(ref)

* Final values from the ends of the two windows. Each must match the expected
* 100 mV (20 kOhm x 5 uA, or 200 kOhm x 0.5 uA) within the transimpedance limits
* (87.5 to 112.5 mV). A channel that never started settles at once to a wrong value
* and must not pass.
meas tran power_final avg vo from=25u to=26u
meas tran enable_final avg vo from=54u to=55u
let power_final_mv = 1000 * power_final
let enable_final_mv = 1000 * enable_final
let final_mv = power_final_mv
if abs(enable_final_mv - 100) > abs(power_final_mv - 100)
  let final_mv = enable_final_mv
end

* last time outside 2 mV of the final value, avdd ramp from 2 us, en from 31 us
let power_out = (time gt 2u) and (time lt 26u) and (abs(vo - power_final) gt 2m)
let enable_out = (time gt 31u) and (time lt 55u) and (abs(vo - enable_final) gt 2m)
let power_settle = vecmax(power_out * time) - 2u
let enable_settle = vecmax(enable_out * time) - 31u
let settle_us = 1e6 * power_settle
if enable_settle > power_settle
  let settle_us = 1e6 * enable_settle
end
if final_mv < 87.5 or final_mv > 112.5
  let settle_us = 1000
end
print power_final_mv enable_final_mv final_mv settle_us

* second run, avdd current without dvdd
alterparam avdd_on=0.1u
alterparam dvdd_on=8u
alterparam dvdd_off=15u
alterparam en_off=12u
alterparam en_on=13u
reset
tran 5n 22u 0 20n
meas tran absent_avg avg i(vavdd) from=6u to=8u
meas tran lost_avg avg i(vavdd) from=20u to=22u
let off_iavdd_ua = 1e6 * abs(lost_avg)
if abs(absent_avg) > abs(lost_avg)
  let off_iavdd_ua = 1e6 * abs(absent_avg)
end

print off_iavdd_ua
.endc
.end
