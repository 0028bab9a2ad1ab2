* sadmpd offset: out - ref at zero photocurrent, code 0
.include ../cells/sadmpd.spice
.include channel.inc
.param iph=0 code=0 en_v=1

* Some ss_cold mismatch seeds end in NaN from the all-zero start, through every
* stepping method, with a singular matrix at the rppd internal nodes. A 1 TOhm shunt
* on every node and a start near the working point avoid it, and move out by less
* than 0.1 uV. The solution is unique because every latch is forced by a driven pin.
.option rshunt=1e12
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.vbp)={vdd-1} v(xdut.o1)={vdd-1}

.control
* op runs here rather than from a .op card, which batch mode would run twice
op
let offset_mv = 1000 * (v(out) - v(ref))
print offset_mv
.endc
.end
