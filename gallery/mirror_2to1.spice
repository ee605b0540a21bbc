* mirror_2to1: cascoded PMOS mirror, ratio 2:1, with wide-swing cascode bias

.subckt mirror_2to1 REF OUT VDD VSS
* mirror row
XMR   NR   REF VDD  VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMT   NT   REF VDD  VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMOUT NOUT REF VDD  VDD sg13_lv_pmos w=32u l=0.5u ng=8
* cascode row
XCR   REF  VC  NR   VDD sg13_lv_pmos w=16u l=0.5u ng=4
XCT   NB   VC  NT   VDD sg13_lv_pmos w=16u l=0.5u ng=4
XCOUT OUT  VC  NOUT VDD sg13_lv_pmos w=32u l=0.5u ng=8
* cascode bias
XMB   VC   VC  VDD  VDD sg13_lv_pmos w=3.2u l=0.5u ng=2
XNa   NB   NB  VSS  VSS sg13_lv_nmos w=8u l=0.5u ng=4
XNb   VC   NB  VSS  VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends mirror_2to1
