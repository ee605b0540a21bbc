* load_w10: interdigitated PMOS load mirror, fingers of 1 um / 0.5 um

.subckt load_w10 D1 OUT VDD
XA D1  D1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=6
XB OUT D1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=6
.ends load_w10
