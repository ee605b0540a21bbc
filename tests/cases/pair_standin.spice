* pair_standin: linear differential pair with a set offset for the narrow_offset bench tests
* ============================================================================
* pair_standin.spice   two linear 1 mS devices, A offset by offset_mv
* ============================================================================

.subckt pair_standin D1 D2 G1 G2 VSS offset_mv=0
ba D1 VSS i = 1m*(v(G1) - 0.5 - {offset_mv}*1e-3)
bb D2 VSS i = 1m*(v(G2) - 0.5)
.ends pair_standin
