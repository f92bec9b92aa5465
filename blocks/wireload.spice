* ermlc wire loads: estimated capacitance of the routing at block ports
* Tank nets: about 300 um of wide metal from the core to the inductor, bank and buffer, 30 fF a side.
* tailg: about 100 um from the bias filter to the tail gate. vbn: short run to the buffer sinks.
* The core's part of tp and tn goes when the core is drawn and extracted.

.subckt ermlc_wireload vss tp tn tailg vbn
Ctp tp vss 30f
Ctn tn vss 30f
Ctailg tailg vss 10f
Cvbn vbn vss 5f
.ends ermlc_wireload
