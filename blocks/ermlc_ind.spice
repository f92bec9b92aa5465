* ermlc_ind: tank inductor model (the kit has no inductor; not drawn, outside the core)
* 1.34 nH with 3.31 ohm in series: Q 6.1 at 2.4 GHz and 27 C.
* Top metal tc1 3.5e-3/K: 3.98 ohm and Q 5.1 at 85 C, Rp 102 ohm (design review DR6).
* Split in two halves so the centre tap exists for probing; no node is tied there.

.subckt ermlc_ind tp tn
Rsp tp lp 1.655 tc1=3.5e-3
Lp lp mid 0.67n
Ln mid ln 0.67n
Rsn ln tn 1.655 tc1=3.5e-3
.ends ermlc_ind
