* ermlc start-up after enable
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* AC test current for .noise, zero in the transients
Iac xvco.tn xvco.tp dc 0 ac 1

* tank noise stand-in
* Devices are silent in transient and the netlist is symmetric, so a seeded unit gaussian,
* held for 18.5 ps and scaled by Gkick, stands in for the tank's thermal noise. Its one-sided
* density is 2 gain^2 ts at low frequency, 0.8 % down at 2.44 GHz.
Vkick kick 0 dc 0 trrandom(2 18.5p 0 1 0)
Gkick xvco.tp xvco.tn kick 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run code 4 at mid tuning, then code 7 at vtune 1.5 V, the lossiest point
foreach point 1 2
  set label = c4_v085
  if $point = 2
    set label = c7_v150
    alter vb0 dc=$&vsupply
    alter vb1 dc=$&vsupply
    alter vb2 dc=$&vsupply
    alter vt dc=1.5
  end

  * size the kick from the inductor's loss at bias
  noise v(xvco.tp,xvco.tn) iac lin 1 2.44g 2.44g 1
  setplot noise1
  let gain2 = (inoise_spectrum / onoise_spectrum)^2
  let sind = (onoise_r.xvco.xind.rsp^2 + onoise_r.xvco.xind.rsn^2) * gain2
  let tskick = 18.5p
  let gkick = sqrt(sind / (2 * tskick))
  alter @gkick[gain] = gkick
  echo $label: kick sized to $&sind A^2/Hz, gain $&gkick S
  destroy all

  * write the tank's noise at bias for the post's check
  noise v(xvco.tp,xvco.tn) iac lin 41 2.0g 3.0g 1
  setplot noise1
  wrdata startup_{$label}_noise.txt all
  destroy all

  * run A: enabled from the operating point
  save v(xvco.tp) v(xvco.tn) v(en) v(kick) v(iref) v(xvco.tailg) i(vsup)
  alter @ven[pulse] = [ $&vsupply $&vsupply 0 1n 1n 1 2 ]
  tran 4p 40n 0 4p
  let vtank = v(xvco.tp) - v(xvco.tn)
  let ikick = @gkick[gain] * v(kick)
  let isup = -i(vsup)
  wrdata startup_{$label}_a.txt vtank ikick isup
  destroy all

  * run B: settled with en low, enabled at 5 ns through a 1 ns edge
  alter @ven[pulse] = [ 0 $&vsupply 5n 1n 1n 1 2 ]
  tran 4p 107n 0 4p
  let vtank = v(xvco.tp) - v(xvco.tn)
  let ikick = @gkick[gain] * v(kick)
  let isup = -i(vsup)
  let vgate = v(xvco.tailg)
  wrdata startup_{$label}_b.txt vtank en ikick isup vgate
  destroy all

  * drop the save list, which would leave the next noise analysis with nothing
  delete all
end
.endc
.end
