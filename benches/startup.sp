Rocmac start-up bench: power-up, one all-ones write, first conversion
* ============================================================================
* startup.sp   Power-up to MAC 16, every row active
* ============================================================================

.param mac = 16
.include benches/lib/startup.spice
.end
