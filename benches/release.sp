csa charge released by the reset switch
.param cdet=20p

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib ib_ota ib_disc ib_thr ib_trim vgfb bias
xdut vdd vss in out rst rstb vgfb ib csa
cdet in 0 {cdet}

* a 50 ns hit through the reset delay and its switch drivers
vhit hit_src 0 pwl(0 0 1u 0 1.002u {vdd} 1.05u {vdd} 1.052u 0)
rhit hit_src hit 1k
ven en_src 0 {vdd}
ren en_src rst_en 1k
xreset vdd vss hit rst_en rst rstb reset_delay

* shaper as the load
xshaper vdd vss out shout sref ib_ota shaper
.include ../spice/shaper.sp
vsref sref 0 0.45
cshout shout vss 1p

.csparam supply={vdd}
.control
save v(out) v(rst)
tran 0.5n 2.6u
let rst_level = v(rst)/supply
meas tran t_open when rst_level=0.5 fall=1
let t_before = t_open - 2n
let t_after = t_open + 200n
meas tran before find v(out) at=$&t_before
meas tran after find v(out) at=$&t_after
let q_fc = -(after - before)*0.5e-12/1e-15
echo "q_fc = $&q_fc"
.endc
.end
