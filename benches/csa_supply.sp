* csa supply: quiescent current of fc_csa at every trim code

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR AND LOAD
CD in 0 {cd}
ILEAK vdd in {ileak}
CL out 0 {cload}

* TEST PULSE AND TRIM
.param code = 0
VTP tp 0 0
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * floor(code / 2)}

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

.control
* IREF hangs on the vdd node, so the current of VDD already holds the reference current.
foreach code 0 1 2 3
  alterparam code = $code
  reset
  op
  let current = -i(vdd) * 1e6
  echo "current_ua = $&current"
end
.endc
.end
