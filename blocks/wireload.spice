* ermlc wire loads: estimated routing capacitance at block ports
* Tank nets: about 200 um of wide metal from the core's edge to the inductor, bank and buffer,
* 20 fF a side. The core's own wiring comes from its extraction.
* tailg: about 100 um from the bias filter to the tail gate. vbn: short run to the buffer sinks.

.subckt ermlc_wireload vss tp tn tailg vbn
Ctp tp vss 20f
Ctn tn vss 20f
Ctailg tailg vss 10f
Cvbn vbn vss 5f
.ends ermlc_wireload
