im2buf_bias: bias point of the block im2buf at one code
* ============================================================================
* im2buf_bias.sp   supply current and bias nets of im2buf
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param code      = 0

* ----------------------------------------------------------------------------
* Supply, reference, code and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
vinp    inp   0     {vdd/2}
vinn    inn   0     {vdd/2}
cload   out   0     {cload}

vd0     d0    0     {vdd*(floor(code/1)  - 2*floor(code/2))}
vd1     d1    0     {vdd*(floor(code/2)  - 2*floor(code/4))}
vd2     d2    0     {vdd*(floor(code/4)  - 2*floor(code/8))}
vd3     d3    0     {vdd*(floor(code/8)  - 2*floor(code/16))}
vd4     d4    0     {vdd*(floor(code/16) - 2*floor(code/32))}

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* The inner nets are the extracted names of the schematic's nets. With wire
* resistance each is the piece that keeps the bare name.
.options klu
.control
set num_threads=1
op
let idd_ua = -1e6*i(vsupply)
let v_ibias_mv = 1000*v(ibias)
let v_out_mv = 1000*v(out)
let v_d1_mv = 1000*v(xdut.xbuf_d1)
let v_vb_mv = 1000*v(xdut.xbuf_vb)
let v_pb_mv = 1000*v(xdut.xbuf_pb)
let v_vc_mv = 1000*v(xdut.xbuf_vc)
let v_iref_mv = 1000*v(xdut.iref)
let v_ibdac_mv = 1000*v(xdut.ibdac)
echo "idd_ua = $&idd_ua"
echo "v_ibias_mv = $&v_ibias_mv"
echo "v_out_mv = $&v_out_mv"
echo "v_d1_mv = $&v_d1_mv"
echo "v_vb_mv = $&v_vb_mv"
echo "v_pb_mv = $&v_pb_mv"
echo "v_vc_mv = $&v_vc_mv"
echo "v_iref_mv = $&v_iref_mv"
echo "v_ibdac_mv = $&v_ibdac_mv"
.endc

.end
