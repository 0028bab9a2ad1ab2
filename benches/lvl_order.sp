* sadmpd lvl_order: the dvdd-valid detector releases only after every level shifter has resolved
* sadmpd_lvl alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_lvl.spice
.param vddd=1.2

* Two copies of the level shifters, one for each supply order, in one run.
* a: avdd and dvdd ramp together over 5 us (the trim tester's power-up), then dvdd is lost
*    at 8 us while avdd stays, which must clear ok again.
* b: avdd is up after 1 us and dvdd ramps slowly, from 2 us to 52 us.
vavdda avdda 0 pwl(0 0 5u {vdd})
vdvdda dvdda 0 pwl(0 0 5u {vddd} 8u {vddd} 9u 0)
vavddb avddb 0 pwl(0 0 1u {vdd})
vdvddb dvddb 0 pwl(0 0 2u 0 52u {vddd})

* en and trim5, trim3, trim1 high (their latches resolve on x), gain, trim4, trim2, trim0 low (on xb)
xa avdda 0 dvdda dvdda 0 dvdda 0 dvdda 0 dvdda 0 ena enba ga gba sa sba m4a m3a m2a m1a m0a m4ba m3ba m2ba m1ba m0ba sadmpd_lvl
xb avddb 0 dvddb dvddb 0 dvddb 0 dvddb 0 dvddb 0 enb enbb gb gbb sb sbb m4b m3b m2b m1b m0b m4bb m3bb m2bb m1bb m0bb sadmpd_lvl

* the gates that the outputs drive in the channel, about 10 fF each
.subckt lvlload y
cl y 0 10f
.ends
xla1 ena lvlload
xla2 m4a lvlload
xla3 m0a lvlload
xlb1 enb lvlload
xlb2 m4b lvlload
xlb3 m0b lvlload

.tran 10n 54u

.control
run
* dvdd when ok first rises past avdd/2, in each order
let half_a = v(avdda)/2
let half_b = v(avddb)/2
meas tran tok_a when v(xa.ok)=v(avdda)/2 rise=1
meas tran dok_a find v(dvdda) at=tok_a
meas tran tok_b when v(xb.ok)=v(avddb)/2 rise=1
meas tran dok_b find v(dvddb) at=tok_b
* ok must be low again 1 us after dvdd is lost in order a
meas tran ok_lost_a find v(xa.ok) at=10u
let ok_lost_mv = ok_lost_a * 1000
print ok_lost_mv
* dvdd when each latch last resolves: when the difference between its two sides last rises
* through avdd/2 towards its final state, before 8 us in order a and over the whole ramp in
* order b. A latch whose input is high ends with x low, one whose input is low with xb low.
let d_xa = v(xa.xen.xb)-v(xa.xen.x)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xen.xb)-v(xb.xen.x)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs5.xb)-v(xa.xs5.x)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs5.xb)-v(xb.xs5.x)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs3.xb)-v(xa.xs3.x)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs3.xb)-v(xb.xs3.x)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs1.xb)-v(xa.xs1.x)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs1.xb)-v(xb.xs1.x)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xgain.x)-v(xa.xgain.xb)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xgain.x)-v(xb.xgain.xb)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs4.x)-v(xa.xs4.xb)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs4.x)-v(xb.xs4.xb)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs2.x)-v(xa.xs2.xb)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs2.x)-v(xb.xs2.xb)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let d_xa = v(xa.xs0.x)-v(xa.xs0.xb)
meas tran tr_a when d_xa=half_a rise=last to=8u
meas tran dr_a find v(dvdda) at=tr_a
let d_xb = v(xb.xs0.x)-v(xb.xs0.xb)
meas tran tr_b when d_xb=half_b rise=last
meas tran dr_b find v(dvddb) at=tr_b
let margin_mv = (dok_a - dr_a) * 1000
print margin_mv
let margin_mv = (dok_b - dr_b) * 1000
print margin_mv
let ok_dvdd_mv = dok_a * 1000
print ok_dvdd_mv
let ok_dvdd_mv = dok_b * 1000
print ok_dvdd_mv
.endc
.end
