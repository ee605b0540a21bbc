ideal_tones: two ideal tones on one node, recorded as buffer_twotone records OUT
* ============================================================================
* ideal_tones.sp   ideal two-tone node through tran and linearize
* ============================================================================

* The node is what a probe on the wrong net of the two-tone bench would
* record: the tones with no product at all.
vtone22 inp22 0     dc 0.6  sin(0.6  25m 22meg)
vtone21 out   inp22 dc 0    sin(0    25m 21meg)
rload   out   0     1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.48828125n 1.6u 0.6u 0.25n
linearize v(out)
wrdata twotone.txt v(out)
.endc

.end
