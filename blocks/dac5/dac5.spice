* dac5: 5-bit current-steering DAC that sinks the buffer floating current

.subckt dac5 D0 D1 D2 D3 D4 IOUT IBIAS VDD VSS

* reference, cascoded like the units
* XBN has 20/3 of the unit W in fingers of 1.43 um. Fingers of 2 um, the
* nearest round size, put I_LSB 2 % low through the narrow-width effect.
XBC   IBIAS VCN   NB    VSS  sg13_lv_nmos w=19.5u  l=0.5u   ng=13
XBN   NB    IBIAS VSS   VSS  sg13_lv_nmos w=10.01u l=5u     ng=7

* PMOS copy of IBIAS
XBM   PB    IBIAS VSS   VSS  sg13_lv_nmos w=1.5u   l=5u     ng=1
XP0   PB    PB    VDD   VDD  sg13_lv_pmos w=8u     l=0.5u   ng=2
XP1   VCN   PB    VDD   VDD  sg13_lv_pmos w=8u     l=0.5u   ng=2
XP2   VSW   PB    VDD   VDD  sg13_lv_pmos w=32u    l=0.5u   ng=8

* cascode gate
* XCR is a unit cascode on the weak-inversion diode XCB, so the sink drains
* sit at V(NC), about 0.31 V at every corner.
XCR   VCN   VCN   NC    VSS  sg13_lv_nmos w=3u     l=0.5u   ng=2
XCB   NC    NC    VSS   VSS  sg13_lv_nmos w=3u     l=0.3u   ng=1

* switch rail
* The IOUT switches are driven from VSW and not from VDD. With a 1.2 V gate
* they sit in triode once IREF falls to 0.69 V at full scale. XSR is four unit
* switches at four units of current, so each cascode drain settles at V(VX).
XSR   VSW   VSW   VX    VSS  sg13_lv_nmos w=8u     l=0.13u  ng=4
XSB   VX    VX    VSS   VSS  sg13_lv_nmos w=2.4u   l=0.13u  ng=4

* unit sinks
XS0   N0    IBIAS VSS   VSS  sg13_lv_nmos w=1.5u   l=5u     ng=1
XS1   N1    IBIAS VSS   VSS  sg13_lv_nmos w=3u     l=5u     ng=2
XS2   N2    IBIAS VSS   VSS  sg13_lv_nmos w=6u     l=5u     ng=4
XS3   N3    IBIAS VSS   VSS  sg13_lv_nmos w=12u    l=5u     ng=8
XS4   N4    IBIAS VSS   VSS  sg13_lv_nmos w=24u    l=5u     ng=16

* unit cascodes
XC0   O0    VCN   N0    VSS  sg13_lv_nmos w=3u     l=0.5u   ng=2
XC1   O1    VCN   N1    VSS  sg13_lv_nmos w=6u     l=0.5u   ng=4
XC2   O2    VCN   N2    VSS  sg13_lv_nmos w=12u    l=0.5u   ng=8
XC3   O3    VCN   N3    VSS  sg13_lv_nmos w=24u    l=0.5u   ng=16
XC4   O4    VCN   N4    VSS  sg13_lv_nmos w=48u    l=0.5u   ng=32

* switches to IOUT
XW0   IOUT  DP0   O0    VSS  sg13_lv_nmos w=2u     l=0.13u  ng=1
XW1   IOUT  DP1   O1    VSS  sg13_lv_nmos w=4u     l=0.13u  ng=2
XW2   IOUT  DP2   O2    VSS  sg13_lv_nmos w=8u     l=0.13u  ng=4
XW3   IOUT  DP3   O3    VSS  sg13_lv_nmos w=16u    l=0.13u  ng=8
XW4   IOUT  DP4   O4    VSS  sg13_lv_nmos w=32u    l=0.13u  ng=16

* switches to VDD
XV0   VDD   DN0   O0    VSS  sg13_lv_nmos w=2u     l=0.13u  ng=1
XV1   VDD   DN1   O1    VSS  sg13_lv_nmos w=4u     l=0.13u  ng=2
XV2   VDD   DN2   O2    VSS  sg13_lv_nmos w=8u     l=0.13u  ng=4
XV3   VDD   DN3   O3    VSS  sg13_lv_nmos w=16u    l=0.13u  ng=8
XV4   VDD   DN4   O4    VSS  sg13_lv_nmos w=32u    l=0.13u  ng=16

* input inverters, VDD swing
XIAN0 DN0   D0    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIAP0 DN0   D0    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIAN1 DN1   D1    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIAP1 DN1   D1    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIAN2 DN2   D2    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIAP2 DN2   D2    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIAN3 DN3   D3    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIAP3 DN3   D3    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIAN4 DN4   D4    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIAP4 DN4   D4    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1

* buffer inverters, VSW swing
XIBN0 DP0   DN0   VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIBP0 DP0   DN0   VSW   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIBN1 DP1   DN1   VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIBP1 DP1   DN1   VSW   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIBN2 DP2   DN2   VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIBP2 DP2   DN2   VSW   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIBN3 DP3   DN3   VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIBP3 DP3   DN3   VSW   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1
XIBN4 DP4   DN4   VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XIBP4 DP4   DN4   VSW   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1

.ends dac5
