* ermlc spur from supply ripple
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* start near the amplitude
.ic v(xvco.tp)=1.1 v(xvco.tn)=0.1

.save v(xvco.tp) v(xvco.tn) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 mV at 10 MHz on the supply source, code 4 at 0.85 V as the harness sets them
* The post fits one ripple period after 150 ns, once the bias filter has nearly settled.
alter @vsup[sin] = [ $&vsupply 0.01 10e6 ]
tran 2p 250n 0 4p
let vtank = v(xvco.tp) - v(xvco.tn)
let vsupplied = v(vdd)
wrdata spur_tank.txt vtank
wrdata spur_supply.txt vsupplied
.endc
.end
