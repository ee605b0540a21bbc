* dac5_array: 5-bit binary-weighted cascoded NMOS sink array

.subckt dac5_array VBN VCN O0 O1 O2 O3 O4 VSS
* sinks, 2^k units of 1.5 um / 5 um
XS0  N0  VBN  VSS  VSS  sg13_lv_nmos w=1.5u l=5u ng=1
XS1  N1  VBN  VSS  VSS  sg13_lv_nmos w=3u l=5u ng=2
XS2  N2  VBN  VSS  VSS  sg13_lv_nmos w=6u l=5u ng=4
XS3  N3  VBN  VSS  VSS  sg13_lv_nmos w=12u l=5u ng=8
XS4  N4  VBN  VSS  VSS  sg13_lv_nmos w=24u l=5u ng=16
* cascodes, 2^k units of two 1.5 um / 0.5 um fingers
XC0  O0  VCN  N0  VSS  sg13_lv_nmos w=3u l=0.5u ng=2
XC1  O1  VCN  N1  VSS  sg13_lv_nmos w=6u l=0.5u ng=4
XC2  O2  VCN  N2  VSS  sg13_lv_nmos w=12u l=0.5u ng=8
XC3  O3  VCN  N3  VSS  sg13_lv_nmos w=24u l=0.5u ng=16
XC4  O4  VCN  N4  VSS  sg13_lv_nmos w=48u l=0.5u ng=32
.ends dac5_array
