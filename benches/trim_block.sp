* sadmpd_trim block: full-scale current against the OTA's tail, both signs
.include ../cells/sadmpd_bias.spice
.include ../cells/sadmpd_ota.spice

vavdd  avdd  0 {vdd}

* bias generator from the ibias pin, enabled
ibias  avdd  ibias 10u
rbias  avdd  ibias 10Meg
cbias  ibias 0     1p
xbias  avdd 0 ibias avdd 0 vbp vbpc vbnc vbn sadmpd_bias

* code 31: every magnitude bit on, sign from vsgn (0 steers to iup, avdd to idn)
vmag   magh  0 {vdd}
vsgn   sgnh  0 0
esgnb  sgnhb 0 avdd sgnh 1
xdut avdd 0 vbp vbpc sgnh sgnhb magh magh magh magh magh 0 0 0 0 0 iup idn sadmpd_trim

* load: the OTA itself with both inputs at ref, so iup and idn sit on its NMOS
* mirror diodes; the 0 V sources read the DAC's current into them
vref   ref   0    1.2
viup   iup   iupm 0
vidn   idn   idnm 0
xota   avdd 0 ref ref o1 n6 iupm idnm vbp vbpc vbnc sadmpd_ota

* a copy of the OTA's tail, xmt and its cascode xmtc, into a source that is set to
* the OTA's own tail node below
xmt    tc    vbp  avdd avdd sg13_hv_pmos w=48u l=1u ng=6
xmtc   cs    vbpc tc   avdd sg13_hv_pmos w=48u l=0.5u ng=6
vtail  cs    0    2.2

.control
save avdd xota.cs i(viup) i(vidn) i(vtail)

* tail node of the OTA in this state, then the copy's drain set to it. Each op
* starts a new plot, so the readings are kept as variables.
op
let cs = v(xota.cs)
alter vtail dc = $&cs
op
let tail = i(vtail)
let up = i(viup)
let supply = v(avdd)
set tail_a = $&tail
set up_a = $&up

alter vsgn dc = $&supply
op
let down = i(vidn)
set down_a = $&down

* full-scale current in percent of the tail, the smaller of the two signs
let fs_pct = 100 * $up_a / $tail_a
if $down_a < $up_a
  let fs_pct = 100 * $down_a / $tail_a
end
print fs_pct
.endc
.end
