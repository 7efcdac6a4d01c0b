* Tunable pseudo-resistor
.subckt lecbio_pseudores A B VG VW

* back-to-back pair
* The wells sit on VW, a driven node, because well leakage is not in the model.
XM1 A VG MID VW sg13_hv_pmos w=0.3u l=10u ng=1   $ minimum width, least junction leakage
XM2 B VG MID VW sg13_hv_pmos w=0.3u l=10u ng=1   $ long, so the bias replica is a shorter copy

.ends lecbio_pseudores
