* ermlc oscillation, amplitude, buffer swing and power
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* start near the amplitude and the oscillating common mode
* The tank settles near 0.5 V common mode at every corner. Any step of the tank's common mode or
* amplitude at the start moves vtune through the varactor gates, and vtune then recovers through
* the harness's 1 kohm and 9.8 pF (about 11 ns). Each run lasts 40 ns and keeps the last 26 ns,
* so the frequency has settled within the guard at every corner, sf and fs included.
.ic v(xvco.tp)=1.02 v(xvco.tn)=0.02

.save v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vsup)

* terminals of every 1.8 V device of the IP, for vmax_v
* The post fails on a device net that is missing here: add the net when a block gains one.
.save v(vdd) v(en) v(b0) v(b1) v(b2) v(vtune) v(iref)
.save v(xvco.tailg) v(xvco.vbn) v(xvco.xcore.vtop)
.save v(xvco.xbias.enb) v(xvco.xbias.enbuf) v(xvco.xbias.vf) v(xvco.xbias.qx) v(xvco.xbias.byp) v(xvco.xbias.dly)
.save v(xvco.xbank.pb0) v(xvco.xbank.pb1) v(xvco.xbank.pb2)
.save v(xvco.xbank.p0) v(xvco.xbank.p1) v(xvco.xbank.p2)
.save v(xvco.xbank.n0) v(xvco.xbank.n1) v(xvco.xbank.n2)
.save v(xvco.xbuf.gp) v(xvco.xbuf.gn)
.save v(ckp) v(ckn) v(pre_en) v(fdiv)
.save v(xvco.xdbuf.enb) v(xvco.xdbuf.gp) v(xvco.xdbuf.gn) v(xvco.xdbuf.hp) v(xvco.xdbuf.hn)
.save v(xvco.xdbuf.op) v(xvco.xdbuf.on) v(xvco.xdbuf.sp) v(xvco.xdbuf.sn) v(xvco.xdbuf.sx)
.save v(xvco.xpre.fdivb) v(xvco.xpre.hf1) v(xvco.xpre.hf2) v(xvco.xpre.hf3) v(xvco.xpre.hf4) v(xvco.xpre.hm1) v(xvco.xpre.hm2) v(xvco.xpre.hm3)
.save v(xvco.xpre.hm4) v(xvco.xpre.ka1) v(xvco.xpre.ka2) v(xvco.xpre.ka3) v(xvco.xpre.kb1) v(xvco.xpre.kb2) v(xvco.xpre.kb3) v(xvco.xpre.m1)
.save v(xvco.xpre.m2) v(xvco.xpre.m3) v(xvco.xpre.m4) v(xvco.xpre.mb1) v(xvco.xpre.mb2) v(xvco.xpre.mb3) v(xvco.xpre.mb4) v(xvco.xpre.mf1)
.save v(xvco.xpre.mf2) v(xvco.xpre.mf3) v(xvco.xpre.mf4) v(xvco.xpre.pre_enb) v(xvco.xpre.pre_on) v(xvco.xpre.s1) v(xvco.xpre.s2) v(xvco.xpre.s3)
.save v(xvco.xpre.s4) v(xvco.xpre.sb1) v(xvco.xpre.sb2) v(xvco.xpre.sb3) v(xvco.xpre.sb4) v(xvco.xpre.sf1) v(xvco.xpre.sf2) v(xvco.xpre.sf3)
.save v(xvco.xpre.sf4)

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
  tran 2p 40n 14n 4p
  wrdata osc_nodes_{$run}.txt all
  let vtank = v(xvco.tp) - v(xvco.tn)
  let vout = v(outp) - v(outn)
  let isup = -i(vsup)
  wrdata osc_{$run}.txt vtank vout isup
  destroy all
end
.endc
.end
