Rocmac start-up bench: power-up with mixed weights, MAC 8
* ============================================================================
* startup_mixed.sp   Power-up to MAC 8, mixed weights and activations
* ============================================================================

.param mac = 8
.include benches/lib/startup.spice
.end
