* csa leakage: output shift of fc_csa between no detector leakage and ileak

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR AND LOAD
.param leak_on = 1
CD in 0 {cd}
ILEAK vdd in {ileak * leak_on}
CL out 0 {cload}

* TEST PULSE AND TRIM
.param code = 0
VTP tp 0 0
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * floor(code / 2)}

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

* The shift is about a thousandth of the baseline, the size of the default reltol, so the tolerances are tightened.
.option reltol = 1e-6 vntol = 1e-9

.control
foreach code 0 1 2 3
  alterparam code = $code
  alterparam leak_on = 0
  reset
  op
  let quiet = v(out)
  set quiet = $&quiet
  alterparam leak_on = 1
  reset
  op
  let shift = abs(v(out) - $quiet) * 1e3
  echo "shift_mv = $&shift"
  echo "baseline_v = $quiet"
end
.endc
.end
