* stress case: a rated pair, a level shifter, a dummy and an unrated device
.include /opt/nowhere/sky130A/libs.tech/combined/models_fet.spice

.subckt pair vdd vss a b bias
XMn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMs b bias mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMd mid mid mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMh hv a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR1 a vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends pair

Vdd vdd 0 1.8
Xp vdd 0 na nb bias pair
.control
tran 1p 1n
.endc
.end
