* ermlc_core negative conductance at 2.44 GHz

Xcore vdd 0 tp tn vtune iref tailg ermlc_core

* feed the supply, sink 160 uA from the mirror, tail gate through a filter like the bias block's
Vdd vdd 0 {vdd}
Iref iref 0 dc 160u
Rtail tailg iref 2k
XCtail vdd tailg sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* drive vtune at mid-range as the testbench harness does
Vt vt 0 dc 0.85
Rt vt vtune 1k
XCt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* close the DC path across the tank and drive the test current
* The 1 uH inductor reads 15 kohm at 2.44 GHz (under 0.1 mS), so 1/(v(tp) - v(tn)) is the
* core's own differential admittance.
Ltank tp tn 1u
Iac tn tp dc 0 ac 1

.control
set num_threads=1
ac lin 301 2.3g 2.6g
let y = 1 / (v(tp) - v(tn))
let g_ms = -1000 * real(y)
let c_ff = 1e15 * imag(y) / (2 * pi * frequency)
meas ac gneg_ms find g_ms at=2.44g
meas ac cdiff_ff find c_ff at=2.44g
.endc
.end
