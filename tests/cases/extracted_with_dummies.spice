* cell, extracted by Magic
.subckt cell avdd avss vbp out
X0 avdd avdd avdd avdd sg13_hv_pmos ad=0.285p pd=1.88u as=1.26n ps=4.5m w=1.5u l=1u pre_layout=0
X1 out vbp avdd avdd sg13_hv_pmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=1u pre_layout=0
X2 avss avss avss avss sg13_hv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1u l=0.5u pre_layout=0
X3 out out out avss sg13_hv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1u l=0.5u pre_layout=0
C0 out avss 1.2f
C1 avdd avss 3.0f
.ends cell
