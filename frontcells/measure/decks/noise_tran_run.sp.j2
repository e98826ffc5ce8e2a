* noise_tran transient of fc_csa at {{ corner }}, code {{ code.number }}
.include {{ header }}
.include {{ netlist }}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 5u

* DETECTOR WITH THE FITTED NOISE
* The series source sits under CD, so it reaches IN as s CD v, the Norton form of the fitted series term.
* The parallel source is a trnoise voltage through 1 S, because a trnoise current source beside the
* trnoise voltage source stopped ngspice with 'timestep too small' at the second sample in most runs.
CD in series {cd}
VSERIES series 0 DC 0 trnoise({{ series.white }} {{ sample }} {{ series.alpha }} {{ series.flicker }})
ILEAK vdd in {ileak}
VPARALLEL parallel 0 DC 0 trnoise({{ parallel.white }} {{ sample }} {{ parallel.alpha }} {{ parallel.flicker }})
GPARALLEL 0 in parallel 0 1

* TEST PULSE, TRIM AND LOAD
VTP tp 0 0
VTRIM0 trim0 0 {{ code.trim0 }}
VTRIM1 trim1 0 {{ code.trim1 }}
CL out 0 {cload}

XDUT vdd vss in out tp trim0 trim1 iref fc_csa

.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran {{ step }} {{ stop }}
wrdata {{ files.run }} v(out)
echo deck_done = 1
.endc
.end
