* The chip's bias block as the channel meets it at the ibias pin: a PMOS mirror whose
* supply bsup follows avdd, so that the pin current runs out of headroom while avdd ramps
* and the pin carries the mirror's own drain capacitance, as on the chip. Its reference
* current of 10 uA flows once bref, the diode's drain, is 0.15 V above ground, that is once
* avdd is one VSG and 0.15 V up.
* The 10 MOhm is the pin's leakage path and cbias the bias line. bsup is a separate
* source, so that the supply rows never count the fixture's current.
ebsup  bsup  0 avdd 0 1
bref   bref  0 i = 5u * (1 + tanh((v(bref) - 0.15) / 0.05))
* 20u/4u: long and wide; the pin took 9.99 to 10.02 uA at five corners, without mismatch
xbr    bref  bref  bsup bsup sg13_hv_pmos w=20u l=4u ng=2
xbm    ibias bref  bsup bsup sg13_hv_pmos w=20u l=4u ng=2
rbias  bsup  ibias 10Meg
cbias  ibias 0     1p
