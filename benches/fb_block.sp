* sadmpd_fb block: range ratio and force switch resistance at DC
vavdd  avdd  0 {vdd}

* ref, and an ideal amplifier from pd to oa that closes the loop
vref   ref   0    1.2
eamp   oa    0    ref pd 1e6

* range select at avdd levels as the level shifters drive it, low range first
vgh    gain_h  0  0
vghb   gain_hb 0  {vdd}

* photodiode current out of pd with its 10 pF, and the ADC input on out
iph    pd    0    25u
cpd    pd    0    10p
cadc   out   0    2p

* the input clamp's gated drain held at avdd through an ammeter, en_hb low
vclamp avdd  clamp 0

xdut avdd 0 oa out pd gain_h gain_hb ref 0 clamp sadmpd_fb

* Start near the working point. From zero the amplifier's first Newton steps throw the
* network far past the resistor model's vmax, which it reports at the cold corners.
.nodeset v(pd)=1.2 v(out)=1.7 v(oa)=1.7 v(xdut.f0)=1.7 v(xdut.f1)=1.2

.csparam supply = {vdd}

.control
save oa out pd i(vclamp)

* The force switch's drop is a few mV on 1.7 V nodes, so each point is solved well past the
* configuration's reltol.
option reltol=1e-7 vntol=1e-10 abstol=1e-15

* low range: Rf0 at 25 uA, the force switch at 50 uA
op
alter iph dc = 50u
op

* high range: Rf1 at 2.5 uA, the same 0.5 V across the network
alter vgh dc = $&supply
alter vghb dc = 0
alter iph dc = 2.5u
op

* The sense switch carries no DC current, so out - pd is the network's drop alone and
* oa - out the force switch's.
let rf0_kohm = (op1.v(out) - op1.v(pd)) / 25u / 1000
let rf1_kohm = (op3.v(out) - op3.v(pd)) / 2.5u / 1000
let ratio_err_pct = 100 * abs(rf1_kohm / rf0_kohm / 10 - 1)
let ron_ohm = (op2.v(oa) - op2.v(out)) / 50u
print rf0_kohm rf1_kohm ratio_err_pct ron_ohm

* Clamp leakage with pd held at ref, from the first point. The reading includes 3.0 to
* 3.6 pA from the simulator's 1 TOhm shunt on the clamp node itself.
let clamp_leak_pa = 1e12 * op1.i(vclamp)
print clamp_leak_pa
.endc
.end
