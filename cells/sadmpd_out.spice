* sadmpd_out: class-A PMOS common-source stage, Miller compensated
.subckt sadmpd_out avdd avss o1 oa vbn en_h en_hb

* output PMOS, 100 uA idle and 150 uA at 50 uA photocurrent, gm 0.8 to 1.3 mS.
* Short for a high output pole. At 50 uA it keeps 0.45 V or more above VDSAT.
xmo   oa   o1   avdd avdd sg13_hv_pmos w=80u l=0.5u ng=8

* sink, ten times the 10 uA bias diode (w=4u l=2u)
xms   oa   vbn  avss avss sg13_hv_nmos w=40u l=2u ng=4

* Miller capacitor 5.4 pF with its nulling resistor. Rz is about 3.9 kOhm at tt and
* stays near three times 1/gm_out or more at every corner, so the zero sits in the
* left half-plane near the output pole and buys back phase at crossover.
xcc   o1   nz   cap_cmim w=60u l=60u
xrz   nz   oa   avss rppd w=2u l=30u b=0

* power-down: o1 to avdd so the PMOS is off, oa to avss
xpo1  o1   en_h avdd avdd sg13_hv_pmos w=2u l=0.5u
xnout oa   en_hb avss avss sg13_hv_nmos w=4u l=0.5u
.ends sadmpd_out
