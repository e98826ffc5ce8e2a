* csa step: 10-90% rise of fc_csa for qfull through the test pulse, every trim code

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR AND LOAD
CD in 0 {cd}
ILEAK vdd in {ileak}
CL out 0 {cload}

* TEST PULSE
* 40.14 fF is the drawn two-unit injection capacitance at typical MiM values.
VTP tp 0 pwl(0 0 20n 0 21n {qfull / 40.14f})

* TRIM
.param code = 0
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * floor(code / 2)}

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

.control
set start = 20n
set window = 400n
let stop = $start + $window
let last = stop - $window / 20
foreach code 0 1 2 3
  alterparam code = $code
  reset
  tran 0.1n $&stop 0 0.2n
  meas tran baseline_v find v(out) at = $start

* STEP AND ITS LEVELS
  let bottom = vecmin(v(out))
  let step = baseline_v - bottom
  let level10 = baseline_v - 0.1 * step
  let level90 = baseline_v - 0.9 * step
  let lowest = vecmin(time + (v(out) gt bottom))
  let rise = $window * 1e9

* A step under a twentieth of the test pulse, or one still falling at the end of the window, keeps the window.
  let smallest = vecmax(v(tp)) / 20
  let timed = (step gt smallest) and (lowest lt last)
  if timed
    meas tran edge10 when v(out) = $&level10 fall = 1
    meas tran edge90 when v(out) = $&level90 fall = 1
    let rise = (edge90 - edge10) * 1e9
  end
  let amplitude = step * 1e3
  echo "rise_ns = $&rise"
  echo "amplitude_mv = $&amplitude"
end
.endc
.end
