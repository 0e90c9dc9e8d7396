Rocmac convert bench: weights and tm changed at the two-period limit
* ============================================================================
* convert_late.sp   Conversion with the last write and tm at the limit
* ============================================================================

* Rows active from 20 ns, the write of every row ends at 450 ns and tm
* toggles at 450 ns, exactly two periods before start: it falls with
* tm0 = 1 and rises with tm0 = 0.
.param tw = 350n
.param tact = 20n
.param tstart = 650n
.param tm0 = 1
.param tm1 = {1 - tm0}
.param ttm = 450n

.include benches/lib/convert.spice
.end
