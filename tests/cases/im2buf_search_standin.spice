* im2buf_search_standin: block stand-in with a known null at code 17.3
* ============================================================================
* im2buf_search_standin.spice   im2buf stand-in for the trim search
* ============================================================================

* OUT carries 1.5 times the differential input, a cube and a square term whose
* weight is zero at code 17.3. D1 follows the input with a gain of 0.3 about
* 0.65 V. XM1 is a kit device that only carries a mismatch draw, and XM3 is
* the diode of the load mirror, whose V_SG the search reads.
.subckt im2buf INP INN OUT IBIAS D0 D1 D2 D3 D4 VDD VSS
bcode  code    VSS  v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4)) / v(vdd)
bout   OUT     VSS  v = 0.6 + 1.5*(v(inp) - v(inn)) + 0.02*(v(code) - 17.3)*(v(inp) - v(inn))^2 + 0.5*(v(inp) - v(inn))*(v(inp) - v(inn))*(v(inp) - v(inn))
bd1    xbuf_d1 VSS  v = 0.65 + 0.3*(v(inp) - v(inn))
rbias  IBIAS   VSS  10k
xm1    VSS     VSS  VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
xm3    xbuf_d1 xbuf_d1 VDD VDD  sg13_lv_pmos w=60u l=0.5u ng=12
.ends im2buf
