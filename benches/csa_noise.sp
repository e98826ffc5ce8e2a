* csa noise: output noise and transfer from the detector current at every trim code

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR
* The leakage source is also the AC input, so the transfer is in V/A of detector current.
CD in 0 {cd}
ILEAK vdd in {ileak} ac 1

* LOAD, TEST PULSE AND TRIM
CL out 0 {cload}
VTP tp 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

.control
op
* drain currents of every device for the agreement post, with no probe by name so that any netlist runs
show m : id > op_devices.txt
let high = v(vdd)
set high = $&high

* TRIM CODES
* The breakdown needs each device's spectrum (points per summary 1). The post integrates in ln f,
* where 10 points a decade agree with 50 to 1e-8 on this circuit, and the rawfile stays near 1 MB.
foreach code 0 1 2 3
  let level = $high * ($code % 2)
  alter vtrim0 dc = $&level
  let level = $high * floor($code / 2)
  alter vtrim1 dc = $&level
  ac dec 50 100 1g
  write ac{$code}.raw v(out)
  noise v(out) ILEAK dec 10 100 1g 1
  setplot previous
  write noise{$code}.raw all
  destroy all
end
echo codes = 4
.endc
.end
