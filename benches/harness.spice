* ermlc testbench harness

.include div2.spice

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
Vpe pes 0 0
Rpe pes pre_en 1k

* tuning voltage from a loop filter's last pole: 1 kohm and 9.8 pF
Vt vts 0 0.85
Rt vts vtune 1k
XCt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* reference current sunk from iref
Iref iref 0 {iref}
Rref iref 0 1meg

* oscillator and its 50 fF loads
Xvco vdd 0 en b0 b1 b2 vtune iref outp outn ckp ckn pre_en fdiv ermlc
XCl1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCl2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* clock loads on a supply of their own, so the IP's supply current leaves them out
Vld vld 0 {vdd}
* divide-by-2 stages and 20 fF on ckp and ckn
Xdivp vld 0 ckp divp bench_div2
Xdivn vld 0 ckn divn bench_div2
XClp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCln ckn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* a standard-cell clock pin and 20 fF on fdiv
Xff fdiv 0 0 0 vld vld ffq sky130_fd_sc_hd__dfxtp_1
XClf fdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.param iref=160u
.csparam vsupply={vdd}
.csparam irefdc={iref}
