* ermlc testbench harness

* supply through its wiring resistance
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1

* enable and bank bits: 1.8 V logic through 1 kohm
* en holds vdd; the startup bench reshapes its pulse into a rising edge
Ven ens 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s b0 1k
Vb1 b1s 0 0
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s b2 1k

* tuning voltage from a loop filter's last pole: 1 kohm and 9.8 pF
Vt vts 0 0.85
Rt vts vtune 1k
XCt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* reference current sunk from iref
Iref iref 0 {iref}
Rref iref 0 1meg

* oscillator and its 50 fF loads
Xvco vdd 0 en b0 b1 b2 vtune iref outp outn ermlc
XCl1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCl2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.param iref=160u
.csparam vsupply={vdd}
.csparam irefdc={iref}
