* ============================================================================
* loads.spice   Bench loads on the column's outputs
* ============================================================================

* The tester on test_out (1 kohm and 100 pF to a pin held at 0.5 V) and a
* logic input of 10 fF on each code bit and on done.

.subckt rocmac_loads test_out code4 code3 code2 code1 code0 done vss
rtester test_out pin 1k
ctester test_out vss 100p
vpin    pin vss 0.5
ccode4  code4 vss 10f
ccode3  code3 vss 10f
ccode2  code2 vss 10f
ccode1  code1 vss 10f
ccode0  code0 vss 10f
cdone   done  vss 10f
.ends rocmac_loads
