Rocmac convert bench: one conversion of MAC {mac} through the whole column
* ============================================================================
* convert.sp   Whole-column conversion of one MAC value
* ============================================================================

* writes from 100 ns, rows at 450 ns, two periods before start
.param tw = 100n
.param tact = 450n
.param tstart = 650n
.param tm0 = 0
.param tm1 = 0
.param ttm = 10n

.include benches/lib/convert.spice
.end
