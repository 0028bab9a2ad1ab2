* sadmpd offset: out - ref at zero photocurrent, code 0
.include ../cells/sadmpd.spice
.include channel.inc
.param iph=0 code=0 en_v=1

* Every level-shifter latch is forced by a driven pin here, so a plain operating point holds.
.op

.control
run
let offset_mv = 1000 * (v(out) - v(ref))
print offset_mv
.endc
.end
