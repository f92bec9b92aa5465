* ermlc start-up after enable
* Devices are silent in transient and the netlist is symmetric, so a seeded differential noise
* current stands in for the tank's own thermal noise in both runs. It is sized from .noise at bias:
* the inductor's two loss resistors referred to a current across the tank at 2.44 GHz, at this
* corner's temperature. The post checks the kick's measured density against the whole tank's
* thermal noise (inductor, varactors, bank) from the same .noise, within a factor 2.
* Run A: enabled from the operating point, for the steady amplitude.
* Run B: from the operating point with en low, so the bias filter is settled; en stays low for 5 ns,
* then rises through 1 kohm with a 1 ns edge; t90 is taken from en at 50%. The run lasts 101 ns
* past the edge for the tail current at 50 and 100 ns.
.include $ROOT/blocks/ermlc.spice

* supply and bench sources, as in osc
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Ven ens 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s b0 1k
Vb1 b1s 0 0
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s b2 1k
Vt vts 0 0.85
Rt vts vtune 1k
Iref iref 0 {iref}
Rref iref 0 1meg

Xvco vdd 0 en b0 b1 b2 vtune iref outp outn ermlc
XCl1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCl2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* AC test current for .noise; zero in the transients
Iac xvco.tn xvco.tp dc 0 ac 1

* thermal-noise kick across the tank
* Unit gaussian held for 18.5 ps (trrandom type 2), scaled by Gkick: a one-sided density of
* 2 gain^2 ts at low frequency, 0.8% down at 2.44 GHz by the hold's sinc^2.
Vkick kick 0 dc 0 trrandom(2 18.5p 0 1 0)
Gkick xvco.tp xvco.tn kick 0 0

.param iref=160u
.csparam vsupply={vdd}
.csparam irefdc={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the kick from the inductor's loss at bias
noise v(xvco.tp,xvco.tn) iac lin 1 2.44g 2.44g 1
setplot noise1
let gain2 = (inoise_spectrum / onoise_spectrum)^2
let sind = (onoise_r.xvco.xind.rsp^2 + onoise_r.xvco.xind.rsn^2) * gain2
let tskick = 18.5p
let gkick = sqrt(sind / (2 * tskick))
alter @gkick[gain] = gkick
echo kick sized to $&sind A^2/Hz, gain $&gkick S
destroy all

* write the tank's noise at bias for the post's check
noise v(xvco.tp,xvco.tn) iac lin 41 2.0g 3.0g 1
setplot noise1
wrdata startup_noise.txt all
destroy all

* run A: enabled from the operating point
save v(xvco.tp) v(xvco.tn) v(en) v(kick) v(iref) v(xvco.tailg) v(xvco.xbias.vf) i(v.xvco.vmcore)
tran 4p 40n 0 4p
let vtank = v(xvco.tp) - v(xvco.tn)
let ikick = @gkick[gain] * v(kick)
let itail = i(v.xvco.vmcore) - irefdc - v(iref) / 1meg
wrdata startup_a.txt vtank ikick itail
destroy all

* run B: settled with en low, enabled at 5 ns
alter @ven[pulse] = [ 0 $&vsupply 5n 1n 1n 1 2 ]
tran 4p 107n 0 4p
let vtank = v(xvco.tp) - v(xvco.tn)
let ikick = @gkick[gain] * v(kick)
let itail = i(v.xvco.vmcore) - irefdc - v(iref) / 1meg
let vfilter = v(xvco.xbias.vf) - v(iref)
let vgate = v(xvco.tailg)
wrdata startup_b.txt vtank en ikick itail vfilter vgate
destroy all
.endc
.end
