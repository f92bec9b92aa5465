* ermlc divider buffer: swing, duty cycle and the next stage's toggle
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* start near the amplitude and the oscillating common mode
.ic v(xvco.tp)=1.02 v(xvco.tn)=0.02

.save v(xvco.tp) v(xvco.tn) v(vdd) v(ckp) v(ckn) v(divp) v(divn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run codes 0 and 7, each at both tuning ends
foreach run 1 2 3 4
  if $run = 1
    alter vb2 dc=0
    alter vt dc=0.2
  end
  if $run = 2
    alter vt dc=1.5
  end
  if $run = 3
    alter vb0 dc=$&vsupply
    alter vb1 dc=$&vsupply
    alter vb2 dc=$&vsupply
    alter vt dc=0.2
  end
  if $run = 4
    alter vt dc=1.5
  end
  tran 2p 30n 0 4p
  let vtank = v(xvco.tp) - v(xvco.tn)
  let supply = v(vdd)
  let clockp = v(ckp)
  let clockn = v(ckn)
  let halfp = v(divp)
  let halfn = v(divn)
  wrdata dbuf_{$run}.txt vtank supply clockp clockn halfp halfn
  destroy all
end
.endc
.end
