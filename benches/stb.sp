* sadmpd stb: loop gain between the output stage and the feedback block, Tian's method
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include loop.inc

* pd and the nulling resistor's node reach DC only through rppd, whose model leaves
* its valid range on the first full Newton step. With Sparse and that step the
* operating point can end in the transient fallback at 50 uA, so we skip the step
* and use KLU (this deck has no .noise)
.option klu noopiter

* Probe, series voltage from oa to fbo and shunt current into fbo. out is only the sense
* node, so a probe there would measure the sense switch and the ADC, not the loop.
vprobe oa  fbo dc 0 ac 1
iprobe 0   fbo dc 0 ac 0

.control
save oa fbo vprobe#branch

* voltage injection
ac dec 50 1k 1g
let tv = -v(oa) / v(fbo)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
let iv = i(vprobe)
let ti = -iv / (iv + 1)

* Middlebrook's combination of the two
let tv2 = ac1.tv
let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac ugf when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg at = ugf
meas ac f180 when loop_deg = -180 fall = 1
meas ac loop_db180 find loop_db at = f180

let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let gm_db = -loop_db180
print pm_deg ugf_mhz gm_db
* the loop gain for the datasheet's plot, in the run's folder
wrdata stb_loop.dat loop
.endc
.end
