* sadmpd startup: power-up and enable settling, and the off state without dvdd
.include ../cells/sadmpd.spice
.param vddd=1.2 iph=5u
.include fixture.inc

* dvdd first, then avdd with en already high
* dvdd is lost at 55 us, avdd is cycled at 65 us and comes back without dvdd
vavdd  avdd  0 pwl(0 0 2u 0 4u {vdd} 65u {vdd} 67u 0 68u 0 70u {vdd})
vdvdd  dvdd  0 pwl(0 0 1u {vddd} 55u {vddd} 56u 0)

* en follows dvdd, with a low pulse from 26 us to 31 us; code 0
ven    ens   0 pwl(0 0 1u {vddd} 26u {vddd} 26.001u 0 31u 0 31.001u {vddd} 55u {vddd} 56u 0)
ren    ens   en 1k
vtrim  tlow  0 0
rt5    tlow  trim5 1k
rt4    tlow  trim4 1k
rt3    tlow  trim3 1k
rt2    tlow  trim2 1k
rt1    tlow  trim1 1k
rt0    tlow  trim0 1k

.save v(out) v(ref) i(vavdd)
.tran 100n 80u 0 250n

.control
run
let vo = v(out) - v(ref)

* Final values from the ends of the two windows. Each must match the expected
* 20 kOhm x 5 uA within the transimpedance limits (87.5 to 112.5 mV). A channel that
* never started settles at once to a wrong value and must not pass.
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

* avdd current with dvdd lost, then after an avdd power-up without dvdd
meas tran lost_avg avg i(vavdd) from=62u to=65u
meas tran absent_avg avg i(vavdd) from=76u to=80u
let off_iavdd_ua = 1e6 * abs(lost_avg)
if abs(absent_avg) > abs(lost_avg)
  let off_iavdd_ua = 1e6 * abs(absent_avg)
end

print power_final_mv enable_final_mv final_mv settle_us off_iavdd_ua
.endc
.end
