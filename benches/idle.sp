* sadmpd idle: supply currents while running and in power-down
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.param vddd=1.2 gain=0

* dvdd, then avdd, from zero with real ramps
vavdd  avdd  0 pwl(0 0 2u 0 4u {vdd})
vdvdd  dvdd  0 pwl(0 0 1u {vddd})

* the chip's bias block
.include biasfix.inc
* KLU and a 5 ns step ceiling: with 20 ns or longer steps a step could pass over a
* level-shifter latch snapping on the supply ramp, and Newton then failed at every smaller
* step on some seeds (design notes, power-ups that stopped at the bias pin)
.option klu

* reference, photodiode and ADC load
vref   refs  0 1.2
rref   refs  ref 10k
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 oa oa sadmpd_core

* en high at 5 us and low again at 20 us, code 0
ven    ens   0 pwl(0 0 5u 0 5.001u {vddd} 20u {vddd} 20.001u 0)
ren    ens   en 1k
vtrim  tlow  0 0
vgain  gs    0 pwl(0 0 1u {gain*vddd})
rgain  gs    gain 1k
rt5    tlow  trim5 1k
rt4    tlow  trim4 1k
rt3    tlow  trim3 1k
rt2    tlow  trim2 1k
rt1    tlow  trim1 1k
rt0    tlow  trim0 1k

* photocurrent, 50 uA from the power-down on
iph    pd    0 pwl(0 0 20u 0 20.001u 50u)

.save i(vavdd) i(vdvdd)
.tran 5n 30u 0 5n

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
