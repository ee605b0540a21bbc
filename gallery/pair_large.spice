* pair_large: two-row common-centroid NMOS pair, 16 um / 0.5 um per device

.subckt pair_large D1 D2 G1 G2 VSS
XA D1 G1 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
XB D2 G2 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
.ends pair_large
