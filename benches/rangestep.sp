* sadmpd rangestep: settling of out after each change of range at a steady photocurrent
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include fixture.inc
.param vddd=1.2 iph=4u

* Edge times. Each change has a 20 us window, twice the 10 us allowed, so that the end of
* the window shows whether out has settled. The clipped state is held for 10 us, long
* enough for pd to reach the level where the input clamp holds it.
.param window=20u up=2u down={up + window} rise={down + window} clip={rise + 3u}
.param recover={clip + 10u} t_end={recover + window}
.csparam t_window={window} t_up={up} t_down={down} t_recover={recover} t_end={t_end}

* supplies, en high, code 0
vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {vddd}
ven    ens   0 {vddd}
ren    ens   en 1k
vtrim  tlow  0 0
rt5    tlow  trim5 1k
rt4    tlow  trim4 1k
rt3    tlow  trim3 1k
rt2    tlow  trim2 1k
rt1    tlow  trim1 1k
rt0    tlow  trim0 1k

* gain: high at up, low at down, high at clip, low at recover. The pin follows this
* sequence whatever the run's parameters, so the deck has no gain parameter.
vgain  gs    0 pwl(0 0 {up} 0 {up + 1n} {vddd} {down} {vddd} {down + 1n} 0
+                {clip} 0 {clip + 1n} {vddd} {recover} {vddd} {recover + 1n} 0)
rgain  gs    gain 1k

* 4 uA from fixture.inc, 50 uA from rise on, while still in the low range
istep  pd    0 dc 0 pwl(0 0 {rise} 0 {rise + 1n} 46u)

* start near the working point, as channel.inc does
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.vbp)={vdd-1} v(xdut.o1)={vdd-1}
xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 oa oa sadmpd_core

* operating point as in the settle deck
.option klu noopiter

.control
save out ref pd

* A 20 ns step ceiling, against 5 ns in the settle deck, moved the figures by 25 ns or less
* at the five corners and seven crossings and brings a run from 80 s to 30 s. The one
* exception is the recovery at ff_cold (1.50 us at 5 ns, 1.62 us at 20 ns), where an
* undershoot of out only grazes the band's edge.
tran 2n $&t_end 0 20n
let vo = v(out) - v(ref)

* Edges, and the transfer that out - ref must match before and after each of them: the
* transimpedance limits (175 to 225 kOhm and 17.5 to 22.5 kOhm) times the photocurrent.
* Before the recovery the high range must be clipped, above the low range's largest value.
compose edges values t_up t_down t_recover
compose start_min values 0.07 0.7 1.125
compose start_max values 0.09 0.9 10
compose final_min values 0.7 0.07 0.875
compose final_max values 0.9 0.09 1.125
let start_mv = vector(3) * 0
let final_mv = vector(3) * 0
let settle_us = vector(3) * 0

* We settle to 0.1% of the final out - ref (0.8 mV after the change up, 80 uV after
* the change down), not to 0.1% of the step. That is the error of the reading the ADC
* takes once the range has changed, and in the change down it is the stricter of the two.
let k = 0
while k < 3
  let edge = edges[k]
  let from = edge + t_window - 1u
  let near_end = edge + t_window - 2u
  let to = edge + t_window
  let just_before = edge - 10n
  meas tran start find vo at=$&just_before
  meas tran final avg vo from=$&from to=$&to
  meas tran tail_min min vo from=$&near_end to=$&to
  meas tran tail_max max vo from=$&near_end to=$&to
  let band = 1e-3 * abs(final)

  * last time outside the band; a window whose end still moves counts in full
  let outside = (time gt edge) and (time lt to) and (abs(vo - final) gt band)
  let settle = 1e6 * (vecmax(outside * time) - edge)
  if tail_max - tail_min > band
    let settle = 1e6 * t_window
  end

  * a channel that stays in its old range settles at once on the wrong value, so it reads 1000 us
  if start < start_min[k] or start > start_max[k] or final < final_min[k] or final > final_max[k]
    let settle = 1000
  end
  let settle_us = settle_us + (vector(3) eq k) * settle
  let start_mv = start_mv + (vector(3) eq k) * 1000 * start
  let final_mv = final_mv + (vector(3) eq k) * 1000 * final
  let k = k + 1
end

* pd at the end of the clipped state, held by the input clamp
meas tran clip_pd_v find v(pd) at=$&t_recover

let up_us = settle_us[0]
let down_us = settle_us[1]
let recover_us = settle_us[2]
let up_start_mv = start_mv[0]
let down_start_mv = start_mv[1]
let recover_start_mv = start_mv[2]
let up_final_mv = final_mv[0]
let down_final_mv = final_mv[1]
let recover_final_mv = final_mv[2]
print up_start_mv down_start_mv recover_start_mv clip_pd_v
print up_final_mv down_final_mv recover_final_mv
print up_us down_us recover_us
.endc
.end
