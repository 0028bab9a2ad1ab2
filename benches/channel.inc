* sadmpd harness: the channel with steady supplies and logic pins
.include pins.inc
.include fixture.inc

* Some mismatch seeds end in NaN from the all-zero start, through every stepping
* method, with a singular matrix at the rppd internal nodes. A start near the
* working point avoids it (the 1 TOhm node shunt of the configuration helps too).
* The solution is unique because every latch is forced by a driven pin.
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.vbp)={vdd-1} v(xdut.o1)={vdd-1}

* the channel, oa joined to the force input as in sadmpd
xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 oa oa sadmpd_core
