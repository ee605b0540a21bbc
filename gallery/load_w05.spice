* load_w05: common-centroid PMOS load mirror, fingers of 0.5 um / 1 um

.subckt load_w05 D1 OUT VDD
XA D1  D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=4
XB OUT D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=4
.ends load_w05
