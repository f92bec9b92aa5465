* ermlc_buf output swing driven by the tank

Xbuf vdd 0 tp tn vbn outp outn ermlc_buf

.param fin=2.44g tank_pk=0.825 tank_cm=0.9
.csparam period={1 / fin}

Vdd vdd 0 {vdd}

* drive tp and tn with the least tank amplitude at ss_hot
* 825 mV peak differential is the smallest osc.amp_mvpk of row function at ss_hot in
* signoff run signoff/ermlc.toml, with the core extracted.
Vtp tp 0 dc {tank_cm} sin({tank_cm} {tank_pk / 2} {fin})
Vtn tn 0 dc {tank_cm} sin({tank_cm} {-tank_pk / 2} {fin})

* bias vbn as the bias block's leg does: 50 uA into a diode
Ileg vdd vbn dc 50u
XMdio vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load each output with 50 fF as the testbench harness does
XClp outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCln outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.save v(outp) v(outn) v(xbuf.gp) v(xbuf.gn)

.control
set num_threads=1

* start from the operating point and measure the last ten periods
* The gate bias network's corner is near 10 MHz. The sine's switch-on leaves a step of
* under 1 % of the drive on the gates, which decays in about 15 ns and is well under a
* millivolt by the measured window.
tran 2p 40n 0 2p
let tstop = 40n
let tfrom = tstop - 10 * period
let vout = v(outp) - v(outn)
let vgate = v(xbuf.gp) - v(xbuf.gn)
meas tran out_hi max vout from=$&tfrom to=$&tstop
meas tran out_lo min vout from=$&tfrom to=$&tstop
meas tran gate_hi max vgate from=$&tfrom to=$&tstop
meas tran gate_lo min vgate from=$&tfrom to=$&tstop
meas tran out_cm_v avg v(outp) from=$&tfrom to=$&tstop
let swing_mv = 1000 * (out_hi - out_lo) / 2
let gate_mv = 1000 * (gate_hi - gate_lo) / 2
print swing_mv gate_mv
.endc
.end
