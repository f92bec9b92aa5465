* ermlc oscillation, amplitude, buffer swing and power
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* start near the amplitude and the oscillating common mode
* The tank settles near 0.5 V common mode at every corner. A start elsewhere steps vtune through
* the varactor gates, and vtune then recovers through the harness's 1 kohm and 9.8 pF (about
* 11 ns), which moved the frequency past the settle guard at sf and 1.89 V, -40 C.
.ic v(xvco.tp)=1.02 v(xvco.tn)=0.02

.save v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vsup)

* terminals of every 1.8 V device, for vmax_v
* The post fails on a device net that is missing here: add the net when a block gains one.
.save v(vdd) v(en) v(b0) v(b1) v(b2) v(vtune) v(iref)
.save v(xvco.tailg) v(xvco.vbn) v(xvco.xcore.vtop)
.save v(xvco.xbias.enb) v(xvco.xbias.enbuf) v(xvco.xbias.vf) v(xvco.xbias.qx)
.save v(xvco.xbank.pb0) v(xvco.xbank.pb1) v(xvco.xbank.pb2)
.save v(xvco.xbank.p0) v(xvco.xbank.p1) v(xvco.xbank.p2)
.save v(xvco.xbank.n0) v(xvco.xbank.n1) v(xvco.xbank.n2)
.save v(xvco.xbuf.gp) v(xvco.xbuf.gn)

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
  wrdata osc_nodes_{$run}.txt all
  let vtank = v(xvco.tp) - v(xvco.tn)
  let vout = v(outp) - v(outn)
  let isup = -i(vsup)
  wrdata osc_{$run}.txt vtank vout isup
  destroy all
end
.endc
.end
