* Hand-written case for the finger merge: a pair of four fingers each, a series stack and a wire
.subckt pair DP DM PLUS MINUS TAIL VSS
X0 DP PLUS TAIL TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=3.4p ps=20.68u pre_layout=0
X1 DM MINUS TAIL TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=3.4p ps=20.68u pre_layout=0
X2 TAIL PLUS DP TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0
X3 TAIL MINUS DM TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0
X4 DP PLUS TAIL TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0
X5 DM MINUS TAIL TAIL sg13_hv_pmos w=10u l=1.5u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0
X6 TAIL PLUS DP TAIL sg13_hv_pmos w=10u l=1.5u ad=3.4p pd=20.68u
+ as=1.9p ps=10.38u pre_layout=0
X7 TAIL MINUS DM TAIL sg13_hv_pmos w=10u l=1.5u ad=3.4p pd=20.68u as=1.9p ps=10.38u pre_layout=0
X8 DP DP mid VSS sg13_lv_nmos w=0.9u l=10u ad=0.3p pd=2u as=0.3p ps=2u pre_layout=0
X9 mid DP VSS VSS sg13_lv_nmos w=0.9u l=10u ad=0.3p pd=2u as=0.3p ps=2u pre_layout=0
Cw0 DP VSS 1.5e-15
.ends pair
