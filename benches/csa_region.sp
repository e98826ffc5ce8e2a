* csa_region: operating region, feedback capacitance and bank switches of fc_csa

.csparam qfull_c = {qfull}

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR AND LOAD
CD in 0 {cd}
ILEAK vdd in {ileak}
CL out 0 {cload}

* TEST PULSE AND TRIM CODE
VTP tp 0 0
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0

* AC CURRENT INTO IN
IAC 0 in dc 0 ac 1

* OUTPUT SETTER
* A DC transconductance from OUT to IN, off until the switch sweep. With a gain of 10 uS it takes
* the reset's current away until OUT sits within a millivolt of VSET, with the loop closed.
VSET set 0 0
GSET 0 in out set 0

* LONE MIM UNIT
VMIM mimtop 0 dc 0 ac 1
XMIM mimtop 0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

* The deck names no device or inner net of the cell, so any netlist with these ports runs. It
* dumps every device and net to files, and frontcells.measure.region judges them by name.
.control
set altshow

* OPERATING POINT AT CODE 0
op
set baseline = "$&v(out)"
print all > region_nodes.txt
show m : vds vdsat vgs vth id gds > region_devices.txt

* TRANSFER AND SWITCH SWEEP OF EACH CODE
echo > region_transfer.txt
echo > region_sweep.txt
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  set bit1 = "$&bit1"
  set bit0 = "$&bit0"
  alter etrim0 gain = $bit0
  alter etrim1 gain = $bit1
  alter gset gain = 0
  ac lin 1 1meg 1meg

  let omega = 2 * pi * real(frequency)
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let mim_re = real(i(vmim))
  let mim_im = imag(i(vmim))
  echo "code $code $&omega $&out_re $&out_im" >> region_transfer.txt
  echo "mim $code $&omega $&mim_re $&mim_im" >> region_transfer.txt

  * The sweep runs 5% past qfull over the smaller of the designed Cf (8, 1 and 2 units) and the
  * measured one, so the post finds the whole output range even when the two differ.
  let designed = (8 + $bit0 + 2 * $bit1) * (-mim_im / omega)
  let measured = (out_im / (out_re * out_re + out_im * out_im)) / omega
  let smaller = designed
  if measured < designed
    let smaller = measured
  end
  let span = 1.05 * qfull_c / smaller
  set span = "$&span"

  if $code > 0
    alter gset gain = 1e-5
    foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let target = $baseline - $span * $step / 16
      alter vset dc = $&target
      op
      echo "point $code $step" >> region_sweep.txt
      print v(out) >> region_sweep.txt
      show m : gds >> region_sweep.txt
    end
  end
end
.endc
.end
