* ermlc supply pushing
.include $ROOT/blocks/ermlc.spice
.include $ROOT/benches/harness.spice

* AC test current for the code choice; zero in the transients
Iac xvco.tn xvco.tp dc 0 ac 1

* start at the amplitude and common mode of the oscillation, as osc does
.ic v(xvco.tp)=1.02 v(xvco.tn)=0.02

.save v(xvco.tp) v(xvco.tn) v(vsup)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resonance of each code at mid tuning: the one nearest 2.44 GHz wins
* (shell variables, since vectors live in the analysis plot that each pass destroys)
set best = -1
set bestdf = 1e12
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let v0 = (c - 2 * floor(c / 2)) * vsupply
  let v1 = (floor(c / 2) - 2 * floor(c / 4)) * vsupply
  let v2 = floor(c / 4) * vsupply
  alter vb0 dc=$&v0
  alter vb1 dc=$&v1
  alter vb2 dc=$&v2
  ac lin 281 1.8g 3.2g
  let yim = imag(1 / (v(xvco.tp) - v(xvco.tn)))
  let fr = 0
  let k = 1
  while k < length(yim)
    if yim[k - 1] < 0
      if yim[k] >= 0
        let fr = real(frequency[k])
      end
    end
    let k = k + 1
  end
  if fr > 0
    let df = abs(fr - 2.44e9)
    if df < $bestdf
      set bestdf = "$&df"
      set best = $code
    end
  end
  destroy all
end
if $best < 0
  echo "push: no code has a resonance in 1.8 to 3.2 GHz"
  quit 1
end
let c = $best
let v0 = (c - 2 * floor(c / 2)) * vsupply
let v1 = (floor(c / 2) - 2 * floor(c / 4)) * vsupply
let v2 = floor(c / 4) * vsupply
alter vb0 dc=$&v0
alter vb1 dc=$&v1
alter vb2 dc=$&v2
echo "push: code $best"

* low supply, then high supply, each with its own file
alter vsup dc=1.71
tran 2p 40n 14n 4p
let vtank = v(xvco.tp) - v(xvco.tn)
let vsupplied = v(vsup)
wrdata push_1.txt vtank vsupplied
destroy all
alter vsup dc=1.89
tran 2p 40n 14n 4p
let vtank = v(xvco.tp) - v(xvco.tn)
let vsupplied = v(vsup)
wrdata push_2.txt vtank vsupplied
.endc
.end
