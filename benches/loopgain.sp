* ermlc start-up loop gain against the loaded tank
* AC at the operating point, enabled. At the resonance (Im Y = 0) of the whole tank with the core
* attached, Re(Y) = G - Gm, where G is every loss the quad must overcome (inductor, bank switches,
* buffer, varactor wells and the quad's own output conductance) and Gm = (gmn + gmp)/2 is the
* quad's differential negative conductance from the device operating points. The post prints
* gain = Gm / (Re(Y) + Gm) = Gm / G for each run.
* Runs: code 4 at vtune 0.85, 0.2 and 1.5 V; codes 0 and 7 at 0.85 V.
* Device names are those of the schematic (xvco.xcore.xmn1_1 ...): once the core is drawn this
* bench needs signoff's --schematic names or the extracted ones.
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* 1 A differential test current across the tank: v(tp) - v(tn) is the impedance
Iac xvco.tn xvco.tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  ac lin 701 1.8g 3.2g
  * transconductance of one side of each pair, four units each
  let gmn = @m.xvco.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xvco.xcore.xmn1_2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xvco.xcore.xmn1_3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xvco.xcore.xmn1_4.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp = @m.xvco.xcore.xmp1_1.msky130_fd_pr__pfet_01v8[gm] + @m.xvco.xcore.xmp1_2.msky130_fd_pr__pfet_01v8[gm] + @m.xvco.xcore.xmp1_3.msky130_fd_pr__pfet_01v8[gm] + @m.xvco.xcore.xmp1_4.msky130_fd_pr__pfet_01v8[gm]
  let y = 1 / (v(xvco.tp) - v(xvco.tn))
  let yre = real(y)
  let yim = imag(y)
  let gmnv = yre * 0 + gmn
  let gmpv = yre * 0 + gmp
  wrdata loopgain_{$run}.txt yre yim gmnv gmpv
  destroy all
end
.endc
.end
