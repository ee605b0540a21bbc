* pair_w05: two-row common-centroid NMOS pair, fingers of 0.5 um / 2 um

.subckt pair_w05 D1 D2 G1 G2 VSS
XA D1 G1 VSS VSS sg13_lv_nmos w=2u l=2u ng=4
XB D2 G2 VSS VSS sg13_lv_nmos w=2u l=2u ng=4
.ends pair_w05
