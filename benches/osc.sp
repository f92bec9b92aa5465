* ermlc oscillation, amplitude, buffer swing and power
.include $ROOT/blocks/ermlc.spice

* supply and bench sources
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s b0 1k
Vb1 b1s 0 0
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s b2 1k
Vt vts 0 0.85
Rt vts vtune 1k
Iref iref 0 160u
Rref iref 0 1meg

* oscillator and its 50 fF loads
Xvco vdd 0 en b0 b1 b2 vtune iref outp outn ermlc
XCl1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCl2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.csparam vsupply={vdd}

* start near the amplitude
.ic v(xvco.tp)=1.1 v(xvco.tn)=0.1

.save v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vsup)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run code 4 at mid tuning, then its tuning ends, then codes 0 and 7 at mid tuning
foreach run 1 2 3 4 5
  if $run = 2
    alter vt dc=0.2
  end
  if $run = 3
    alter vt dc=1.5
  end
  if $run = 4
    alter vt dc=0.85
    alter vb2 dc=0
  end
  if $run = 5
    alter vb0 dc=$&vsupply
    alter vb1 dc=$&vsupply
    alter vb2 dc=$&vsupply
  end
  tran 2p 26n 0 4p
  let vtank = v(xvco.tp) - v(xvco.tn)
  let vout = v(outp) - v(outn)
  let isup = -i(vsup)
  wrdata osc_{$run}.txt vtank vout isup
  destroy all
end
.endc
.end
