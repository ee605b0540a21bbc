* pair_w10: common-centroid NMOS pair, fingers of 1 um / 0.5 um

.subckt pair_w10 D1 D2 G1 G2 VSS
XA D1 G1 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8
XB D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8
.ends pair_w10
