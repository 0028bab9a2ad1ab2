* sadmpd ac: closed-loop transimpedance bandwidth at {iph}
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc

* pd and the nulling resistor's node reach DC only through rppd, whose model leaves
* its valid range on the first full Newton step. With Sparse and that step the
* operating point can end in the transient fallback at 50 uA, so we skip the step
* and use KLU (this deck has no .noise)
.option klu noopiter

* small-signal photocurrent, out of pd like iph
iac pd 0 dc 0 ac 1

.control
save out
ac dec 50 1k 100meg
let zt_db = db(v(out))
meas ac zt_low find zt_db at = 1k
let zt_corner = zt_low - 3
meas ac f3db when zt_db = $&zt_corner fall = 1
meas ac zt_peak max zt_db

let bw_mhz = f3db / 1e6
let peak_db = zt_peak - zt_low
print bw_mhz peak_db
* the response for the datasheet's plot, in the run's folder
wrdata ac_response.dat v(out)
.endc
.end
