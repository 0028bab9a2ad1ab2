* sadmpd_out: class-A PMOS common-source stage, Miller compensated through the OTA's cascode
.subckt sadmpd_out avdd avss o1 comp oa vbn en_h en_hb

* output PMOS, 100 uA idle and 150 uA at 50 uA photocurrent, gm 0.8 to 1.3 mS.
* Short for a high output pole. At 50 uA it keeps 0.45 V or more above VDSAT.
xmo   oa   o1   avdd avdd sg13_hv_pmos w=80u l=0.5u ng=8

* sink, ten times the 10 uA bias diode (w=4u l=2u)
xms   oa   vbn  avss avss sg13_hv_nmos w=40u l=2u ng=4

* Miller capacitor 5.4 pF, returned to the OTA's n6 (the source of its NMOS cascode)
* rather than to o1, so oa is held on a node referred to avss and avdd ripple no longer
* reaches out through the output PMOS. Its current reaches o1 through the cascode, so the
* feedforward zero is gone and no nulling resistor is needed. A series resistor would set
* a plateau of gm1 * R in the loop gain above 1 / (R Cc), and 3.9 kOhm left the low
* range's gain margin at 4 dB.
xcc   comp oa   cap_cmim w=60u l=60u

* power-down: o1 to avdd so the PMOS is off, oa to avss
xpo1  o1   en_h avdd avdd sg13_hv_pmos w=2u l=0.5u
xnout oa   en_hb avss avss sg13_hv_nmos w=4u l=0.5u
.ends sadmpd_out
