* sadmpd_out: class-A PMOS common-source stage, Miller compensated
.subckt sadmpd_out avdd avss o1 out vbn en_h en_hb

* output PMOS, 100 uA idle, 150 uA at 50 uA photocurrent
xmo   out  o1   avdd avdd sg13_hv_pmos w=80u l=0.5u ng=8

* sink, 10x the reference diode
xms   out  vbn  avss avss sg13_hv_nmos w=40u l=2u ng=4

* Miller capacitor with its nulling resistor
xcc   o1   nz   cap_cmim w=60u l=60u
xrz   nz   out  avss rppd w=2u l=11u b=0

* power-down: o1 high so the PMOS is off, out to avss
xpo1  o1   en_h avdd avdd sg13_hv_pmos w=2u l=0.5u
xnout out  en_hb avss avss sg13_hv_nmos w=4u l=0.5u
.ends sadmpd_out
