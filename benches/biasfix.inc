* The chip's bias block as the channel meets it at the ibias pin: a PMOS mirror whose
* supply bsup follows avdd, so that the pin current runs out of headroom while avdd ramps
* and the pin carries the mirror's own drain capacitance, as on the chip. Its reference
* 10 uA flows once the reference diode has about 0.15 V across the source below it.
* The 10 MOhm is the pin's leakage path and cbias the bias line. bsup is a separate
* source, so that the supply rows never count the fixture's current.
ebsup  bsup  0 avdd 0 1
bref   bref  0 i = 5u * (1 + tanh((v(bref) - 0.15) / 0.05))
* 20u/4u: long and wide, so that the mirror copies within about 1% under mismatch
xbr    bref  bref  bsup bsup sg13_hv_pmos w=20u l=4u ng=2
xbm    ibias bref  bsup bsup sg13_hv_pmos w=20u l=4u ng=2
rbias  bsup  ibias 10Meg
cbias  ibias 0     1p
