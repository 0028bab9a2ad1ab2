* sadmpd idle: supply currents while running and in power-down
.include ../cells/sadmpd.spice
.param vddd=1.2 iph=0
.include fixture.inc

* supplies from zero with real ramps
vavdd  avdd  0 pwl(0 0 2u {vdd})
vdvdd  dvdd  0 pwl(0 0 0.5u 0 1.5u {vddd})

* en high at 3 us and low again at 20 us, code 0
ven    ens   0 pwl(0 0 3u 0 3.001u {vddd} 20u {vddd} 20.001u 0)
ren    ens   en 1k
vtrim  tlow  0 0
rt5    tlow  trim5 1k
rt4    tlow  trim4 1k
rt3    tlow  trim3 1k
rt2    tlow  trim2 1k
rt1    tlow  trim1 1k
rt0    tlow  trim0 1k

* 50 uA of photocurrent with the power-down
ipd50  pd    0 pwl(0 0 20u 0 20.001u 50u)

.save i(vavdd) i(vdvdd)
.tran 100n 30u

.control
run
meas tran iavdd_avg avg i(vavdd) from=16u to=20u
meas tran idvdd_avg avg i(vdvdd) from=16u to=20u
meas tran ipd_avg   avg i(vavdd) from=26u to=30u
let iavdd_ua = -1e6 * iavdd_avg
let idvdd_ua = abs(1e6 * idvdd_avg)
let ipd_ua = abs(1e6 * ipd_avg)
print iavdd_ua idvdd_ua ipd_ua
.endc
.end
