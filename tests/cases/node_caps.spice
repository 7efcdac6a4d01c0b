* Hand-written case for the node capacitance balance
.subckt core NM NP VSS INP
X0 NM NM VSS VSS sg13_lv_nmos w=1u l=1u
Cw0 NM VSS 10f
Cw1 VSS NP 11e-15
Cw2 NM NP 2f
Cw3 INP NM 0.5f
Cw4 NM INP 0.25f
Cw5 NM NM 7f
.ends core
