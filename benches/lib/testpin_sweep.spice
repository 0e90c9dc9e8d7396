* ============================================================================
* testpin_sweep.spice   Tester on test_out and the test-pin error sweep
* ============================================================================

* The including deck sets MAC with vmac and reads the input current with
* the 0 V source vmir.

* tester: 1 kohm and 100 pF, pin swept 0.3 to 1.0 V
rtester test_out pin 1k
ctester test_out 0 100p
vpin pin 0 0.3

.control
dc vmac 0 16 1 vpin 0.3 1.0 0.1
let itest = i(vpin)
let icol = i(vmir)

* sweep for the datasheet, MAC fastest; the loop below reuses the name pin
let vtester = v(pin)
set wr_singlescale
set wr_vecnames
wrdata testpin.dat icol itest vtester

let worst = 0
let drift = 0
let pin = 0
while pin < 8
  let base = pin*17
  let fs = icol[base+16] - icol[base]
  let mac = 1
  while mac < 17
    let err = abs((itest[base+mac] - itest[base]) - (icol[base+mac] - icol[base]))/fs
    if err > worst
      let worst = err
    end
    let mac = mac + 1
  end
  let off = abs(itest[base] - itest[0])/fs
  if off > drift
    let drift = off
  end
  let pin = pin + 1
end
let error_pct_fs = 100*worst
let zero_drift_pct_fs = 100*drift
let fs_ua = 1e6*(icol[16] - icol[0])
print error_pct_fs zero_drift_pct_fs fs_ua
.endc
