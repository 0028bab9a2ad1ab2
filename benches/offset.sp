* sadmpd offset: out - ref at zero photocurrent, code 0
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc
.param iph=0 code=0 en_v=1

.control
* op runs here rather than from a .op card, which batch mode would run twice
op
let offset_mv = 1000 * (v(out) - v(ref))
print offset_mv
.endc
.end
