* noise_tran spectra and charge response of fc_csa at {{ corner }}
.include {{ header }}
.include {{ netlist }}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR
CD in 0 {cd}
ILEAK vdd in {ileak}
IQ 0 in DC 0 AC 1 PULSE(0 {{ pulse.plus }} {{ pulse.delay }} {{ pulse.edge }} {{ pulse.edge }} {{ pulse.width }} 1)

* TEST PULSE, TRIM AND LOAD
VTP tp 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
CL out 0 {cload}

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for code in codes %}

* CODE {{ code.number }}
alter VTRIM0 dc = {{ code.trim0 }}
alter VTRIM1 dc = {{ code.trim1 }}
ac dec {{ spectrum.per_decade }} {{ spectrum.start }} {{ spectrum.stop }}
wrdata {{ files.transfer.format(code.number) }} v(out)
destroy all
noise v(out) IQ dec {{ spectrum.per_decade }} {{ spectrum.start }} {{ spectrum.stop }}
setplot previous
wrdata {{ files.noise.format(code.number) }} onoise_spectrum inoise_spectrum
destroy all
tran {{ pulse.step }} {{ pulse.stop }} 0 {{ pulse.step }}
wrdata {{ files.plus.format(code.number) }} v(out)
destroy all
alter @IQ[pulse] = [ 0 {{ pulse.minus }} {{ pulse.delay }} {{ pulse.edge }} {{ pulse.edge }} {{ pulse.width }} 1 ]
tran {{ pulse.step }} {{ pulse.stop }} 0 {{ pulse.step }}
wrdata {{ files.minus.format(code.number) }} v(out)
destroy all
alter @IQ[pulse] = [ 0 {{ pulse.plus }} {{ pulse.delay }} {{ pulse.edge }} {{ pulse.edge }} {{ pulse.width }} 1 ]
{% endfor %}
echo deck_done = 1
.endc
.end
