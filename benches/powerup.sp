* ermlc power-up: supply and reference current ramped from zero
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* AC test current for .noise, zero in the transients
Iac xvco.tn xvco.tp dc 0 ac 1

* tank seed, a pulse every 100 ns scaled by Gkick
* The held kick of the start-up bench changes level every 18.5 ps and would hold the time step
* that short through 3 us. These runs time the bias filter, not the growth.
Vkick kick 0 dc 0 pulse(0 1 100n 100p 100p 800p 100n)
Gkick xvco.tp xvco.tn kick 0 0

* reference sink
* A kit mirror keeps iref above vss while the supply is still too low for Mref, where an
* ideal sink would drive it far negative.
Isink 0 gsink dc 0
XMsinkd gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMsink iref gsink 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the seed from the inductor's loss at bias, code 4, mid tuning
noise v(xvco.tp,xvco.tn) iac lin 1 2.44g 2.44g 1
setplot noise1
let gain2 = (inoise_spectrum / onoise_spectrum)^2
let sind = (onoise_r.xvco.xind.rsp^2 + onoise_r.xvco.xind.rsn^2) * gain2
let gkick = sqrt(sind / (2 * 18.5p))
alter @gkick[gain] = gkick
echo seed sized to $&sind A^2/Hz, gain $&gkick S
destroy all

* ramp the supply and the reference current from zero over 1 us
alter @iref[dc] = 0
alter @isink[dc] = $&irefdc
alter @isink[pwl] = [ 0 0 1u $&irefdc ]
alter @vsup[pwl] = [ 0 0 1u $&vsupply ]

* run C: en held low, the filter node timed against its operating point
alter @ven[dc] = 0
alter @ven[pulse] = [ 0 0 0 1n 1n 1 2 ]
op
wrdata startup_powerup_low_op.txt v(vdd) v(xvco.xbias.vf) v(xvco.tailg)
destroy all
save v(vdd) v(xvco.xbias.vf) v(xvco.tailg) v(xvco.xbias.byp)
tran 100p 3u 0 1n uic
let vf = v(xvco.xbias.vf)
let vgate = v(xvco.tailg)
let byp = v(xvco.xbias.byp)
wrdata startup_powerup_low.txt vdd vf vgate byp
destroy all
delete all

* run D: en rising with the supply, the tail gate timed against its operating point
alter @ven[dc] = $&vsupply
alter @ven[pwl] = [ 0 0 1u $&vsupply ]
op
wrdata startup_powerup_high_op.txt v(vdd) v(xvco.xbias.vf) v(xvco.tailg)
destroy all
save v(vdd) v(xvco.xbias.vf) v(xvco.tailg) v(xvco.xbias.byp) v(xvco.tp) v(xvco.tn)
* 25 ps, 16 points a period, because the filter settles over microseconds; the figure moved
* 1 ns against a 10 ps limit at tt
tran 25p 3u 0 25p uic
let vf = v(xvco.xbias.vf)
let vgate = v(xvco.tailg)
let byp = v(xvco.xbias.byp)
let vtank = v(xvco.tp) - v(xvco.tn)
wrdata startup_powerup_high.txt vdd vf vgate byp vtank
destroy all
.endc
.end
