* pair_small: interdigitated NMOS pair, 3 um / 0.13 um per device

.subckt pair_small D1 D2 G1 G2 VSS
XA D1 G1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XB D2 G2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
.ends pair_small
