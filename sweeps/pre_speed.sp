* ermlc prescaler against clock frequency
.include $ROOT/benches/div2.spice

* supplies, the clock loads' apart
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}

* the tank as an ideal sine, 0.8 V peak differential about 0.9 V
Vp tp 0 sin(0.9 0.4 2.7g)
Vn tn 0 sin(0.9 -0.4 2.7g)

* divider buffer and prescaler with the harness's loads
Xdbuf vdd 0 tp tn vdd ckp ckn ermlc_dbuf
Xpre vdd 0 ckp ckn vdd fdiv ermlc_pre
Xdivp vld 0 ckp divp bench_div2
Xdivn vld 0 ckn divn bench_div2
XClp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCln ckn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xff fdiv 0 0 0 vld vld ffq sky130_fd_sc_hd__dfxtp_1
XClf fdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.save v(tp) v(fdiv)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step the clock frequency
foreach f 2.7e9 2.8e9 2.9e9 3.0e9 3.1e9 3.2e9 3.4e9 3.6e9
  alter @vp[sin] = [ 0.9 0.4 $f ]
  alter @vn[sin] = [ 0.9 -0.4 $f ]
  tran 2p 33n 0 4p
  wrdata pre_speed_{$f}.txt v(tp) v(fdiv)
  destroy all
end
.endc
.end
