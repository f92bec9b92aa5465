* ermlc_bank differential capacitance and Q at 2.44 GHz, every code

* One bank per code, bits tied to vdd or 0. Each side is driven with half the differential
* test voltage in antiphase about a common mode of vdd/2, which stands in for the tank's.
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

Vp0 tp0 cm dc 0 ac 0.5
Vn0 tn0 cm dc 0 ac 0.5 180
X0 vdd 0 tp0 tn0 0 0 0 ermlc_bank

Vp1 tp1 cm dc 0 ac 0.5
Vn1 tn1 cm dc 0 ac 0.5 180
X1 vdd 0 tp1 tn1 vdd 0 0 ermlc_bank

Vp2 tp2 cm dc 0 ac 0.5
Vn2 tn2 cm dc 0 ac 0.5 180
X2 vdd 0 tp2 tn2 0 vdd 0 ermlc_bank

Vp3 tp3 cm dc 0 ac 0.5
Vn3 tn3 cm dc 0 ac 0.5 180
X3 vdd 0 tp3 tn3 vdd vdd 0 ermlc_bank

Vp4 tp4 cm dc 0 ac 0.5
Vn4 tn4 cm dc 0 ac 0.5 180
X4 vdd 0 tp4 tn4 0 0 vdd ermlc_bank

Vp5 tp5 cm dc 0 ac 0.5
Vn5 tn5 cm dc 0 ac 0.5 180
X5 vdd 0 tp5 tn5 vdd 0 vdd ermlc_bank

Vp6 tp6 cm dc 0 ac 0.5
Vn6 tn6 cm dc 0 ac 0.5 180
X6 vdd 0 tp6 tn6 0 vdd vdd ermlc_bank

Vp7 tp7 cm dc 0 ac 0.5
Vn7 tn7 cm dc 0 ac 0.5 180
X7 vdd 0 tp7 tn7 vdd vdd vdd ermlc_bank

.control
set num_threads=1
ac lin 1 2.44g 2.44g

* take the differential current, half the difference of the currents into tp and tn
* The test voltage tp - tn is exactly 1, so the admittance is that current. The figures come
* from vectors rather than measures, because a failed analysis then leaves no vector and every
* line after it fails with an error instead of printing a stale value.
let f = real(frequency)
foreach code 0 1 2 3 4 5 6 7
  let y = (i(vn$code) - i(vp$code)) / 2
  let c{$code}_ff = 1e15 * imag(y) / (2 * pi * f)
  let q$code = imag(y) / real(y)
  print c{$code}_ff q$code
end

* keep the least Q over the codes
let q_min = q0
foreach code 1 2 3 4 5 6 7
  if q$code < q_min
    let q_min = q$code
  end
end
print q_min
.endc
.end
