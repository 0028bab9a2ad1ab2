* sadmpd settle: photocurrent step from a tenth of full scale to full scale, to 0.1% of the step
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc
.param scale={1 + 9 * gain}
.param iph={5u / scale}

* step on top of iph at 2 us, 1 ns edge: 5 to 50 uA, or 0.5 to 5 uA in the high range
istep pd 0 dc 0 pwl(0 0 2u 0 2.001u {45u / scale})

* operating point as in the ac deck
.option klu noopiter

.control
save out
tran 2n 10u 0 5n

* start, end and band
meas tran out_start find v(out) at = 1.99u
meas tran out_final avg v(out) from = 8u to = 10u
meas tran out_min min v(out) from = 8u to = 10u
meas tran out_max max v(out) from = 8u to = 10u
let band = 1e-3 * abs(out_final - out_start)

* last time out leaves the band
let deviation = abs(v(out) - out_final)
meas tran t_leave when deviation = $&band cross = last

* If out still moves by more than the band over the last 2 us, it has not settled in
* the window, so the figure is set to the whole 8 us after the step.
let settle_us = (t_leave - 2u) * 1e6
if out_max - out_min > band
  let settle_us = 8
end
print settle_us
.endc
.end
