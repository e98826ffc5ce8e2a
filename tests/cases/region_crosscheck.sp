region crosscheck: bank switch, Mb stack, margin signs and feedback capacitance against second simulations

VDD vdd 0 1.8

* TRANSMISSION GATE OF A BANK BIT
VA a 0 0.95
IT 0 b dc 0
XMSN0 b vdd a 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMSP0 b 0 a vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15

* LONE DEVICES IN SATURATION
VGN gn 0 1.0
VDN dn 0 0.6
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
VGP gp 0 0.4
VDP dp 0 1.2
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2

* MB STACK AT ABOUT 5 nA
VGB vgb 0 0.6535
VDB db 0 1.0
XMB1 db vgb nb1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB2 nb1 vgb nb2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB3 nb2 vgb nb3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB4 nb3 vgb nb4 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB5 nb4 vgb nb5 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB6 nb5 vgb nb6 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB7 nb6 vgb nb7 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB8 nb7 vgb nb8 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB9 nb8 vgb nb9 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB10 nb9 vgb nb10 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB11 nb10 vgb nb11 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB12 nb11 vgb nb12 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB13 nb12 vgb nb13 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB14 nb13 vgb nb14 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB15 nb14 vgb nb15 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB16 nb15 vgb nb16 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB17 nb16 vgb nb17 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB18 nb17 vgb nb18 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB19 nb18 vgb nb19 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10
XMB20 nb19 vgb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=10

* IDEAL INTEGRATOR WITH A RESISTOR ACROSS ITS CAPACITOR
IIN 0 sum dc 0 ac 1
CDET sum 0 5p
EAMP amp 0 sum 0 -1e5
CF sum amp 200f
RF sum amp 1meg

* LONE MIM UNIT
VMIM mimtop 0 dc 0 ac 1
XMIM mimtop 0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02

.control
set altshow
op
show m : vds vdsat vgs vth gds > crosscheck_devices.txt
print all > crosscheck_nodes.txt

* switch resistance from a 100 nA step through the gate
alter it dc = 1e-7
op
print v(b) > crosscheck_gate.txt

ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let out_re = real(v(amp))
let out_im = imag(v(amp))
let mim_re = real(i(vmim))
let mim_im = imag(i(vmim))
echo "code 0 $&omega $&out_re $&out_im" > crosscheck_ac.txt
echo "mim 0 $&omega $&mim_re $&mim_im" >> crosscheck_ac.txt

dc vdb 0 0.6 0.005
wrdata crosscheck_stack.txt -i(vdb)
.endc
.end
