reset of a hit shorter than the reset delay

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vhit hit_src 0 pwl(0 0 100n 0 102n {vdd} 150n {vdd} 152n 0)
rhit hit_src hit 1k
ven en_src 0 {vdd}
ren en_src rst_en 1k

xdut vdd 0 hit rst_en rst rstb reset_delay
.include ../spice/reset_delay.sp

* switch gates of the csa and wiring
crst rst 0 25f
crstb rstb 0 25f

.csparam supply={vdd}
.control
save rst
tran 0.5n 1u
let rst_level = v(rst)/supply
meas tran t_close when rst_level=0.5 rise=1
meas tran t_open when rst_level=0.5 fall=1
let delay_ns = (t_close - 101n)*1e9
let width_ns = (t_open - t_close)*1e9
print delay_ns width_ns
.endc
.end
