time walk from 5 to 80 fc at threshold code 1, after the trim search

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 300n 0 302n {vdd})
rrstn rstn_src rstn 100
vstart start_src 0 pwl(0 0 1u 0 1.002u {vdd} 1.4u {vdd} 1.402u 0)
rstart start_src start 100
vcode1 code_one 0 {vdd}

* 5 fc at 9 us, 80 fc at 10 us
cdet qin 0 20p
iin qin 0 pwl(0 0 9u 0 9.03u 90.9n 9.11u 0 10u 0 10.03u 1.4545u 10.11u 0)

xdut vdd 0 qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p

xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic
.include trim_logic.sp
chitload hit 0 20f

.csparam supply={vdd}
.control
save hit done
tran 1n 10.5u
let hit_level = v(hit)/supply
meas tran t_small when hit_level=0.5 rise=1 from=9u to=10u
meas tran t_large when hit_level=0.5 rise=1 from=10u to=10.5u
let walk_ns = ((t_small - 9u) - (t_large - 10u))*1e9
print walk_ns
.endc
.end
