* ermlc wire loads: estimated routing capacitance between the blocks
* Each drawn block's own wiring comes from its extraction, so only the straps between blocks
* stay here, until the macro's extraction measures them.
* Tank nets: 20 fF a side was estimated for about 200 um of wide metal from the core's edge to
* the inductor, bank and buffer. The bank's and buffer's own tank straps now extract 13 and
* 1 fF a side, which leaves 6 fF.
* tailg: 10 fF was estimated for about 100 um from the bias filter to the tail gate; about half
* of that run lies inside the drawn bias, which extracts 63 fF on tailg with the pass switch.
* vbn: about 50 um from the bias's edge to the buffer's.

.subckt ermlc_wireload vss tp tn tailg vbn
Ctp tp vss 6f
Ctn tn vss 6f
Ctailg tailg vss 5f
Cvbn vbn vss 5f
.ends ermlc_wireload
