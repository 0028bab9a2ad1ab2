* sadmpd range: trim DAC span at zero photocurrent
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc
.param iph=0 code=0 en_v=1

.control
* Every latch is forced by a driven pin, so a plain operating point holds at each
* code. op runs here rather than from a .op card, which batch mode would run again.
op

alterparam code=31
reset
op

alterparam code=-31
reset
op

* offsets at codes 0, +31 and -31
let zero_mv = 1000 * (op1.v(out) - op1.v(ref))
let top_mv = 1000 * (op2.v(out) - op2.v(ref))
let bottom_mv = 1000 * (op3.v(out) - op3.v(ref))

let range_pos_mv = top_mv - zero_mv
let range_neg_mv = zero_mv - bottom_mv

* mean step over the 62 codes from -31 to +31
let lsb_uv = 1000 * (top_mv - bottom_mv) / 62

print zero_mv top_mv bottom_mv
print range_pos_mv range_neg_mv lsb_uv
.endc
.end
