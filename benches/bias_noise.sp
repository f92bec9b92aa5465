* ermlc_bias noise at the tail gate, 3 MHz

Xbias vdd 0 en iref tailg vbn ermlc_bias

* supply, enable high and the reference current
* Ven carries the AC value that .noise needs for its input source, and nothing is referred to it.
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} ac 1
Iref iref 0 dc 160u

* stand-in for the core's mirror reference, diode-connected on iref
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* the core's tail as the gate load, its drain held near its bias point
* 0.33 V source to drain is tail_vsd_v of signoff sim signoff/ermlc.toml pn --corner tt. With
* the drain on a source, the tail's own channel noise stays off its gate.
XMtail vtop tailg vdd vdd sky130_fd_pr__pfet_01v8 w=1248 l=0.5 nf=312 ad=181 as=182.1 pd=1338 ps=1347
Vtop vtop 0 {vdd - 0.33}

* keep the Sparse solver, since KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
op
noise v(tailg) ven lin 3 2meg 4meg
setplot noise1
let tailg_nv_rthz = onoise_spectrum[1] * 1e9
print tailg_nv_rthz
.endc
.end
