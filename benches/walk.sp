time walk from 5 to 80 fc at threshold code 1, after the trim search

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 100n 0 102n {vdd})
rrstn rstn_src rstn 100
vstart start_src 0 pwl(0 0 120n 0 122n {vdd} 520n {vdd} 522n 0)
rstart start_src start 100
vcode1 code_one 0 {vdd}

* 5 fc at 8 us, 80 fc at 9 us
cdet qin 0 20p
iin qin 0 pwl(0 0 8u 0 8.03u 90.9n 8.11u 0 9u 0 9.03u 1.4545u 9.11u 0)

xdut vdd 0 qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p

xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic
.include trim_logic.sp
chitload hit 0 20f

* the armed latch keeps either state while hit is high at the operating point, so start it armed
.nodeset v(xdut.xreset.armed)={vdd} v(xdut.xreset.armedb)=0

.csparam supply={vdd}
.control
* ngspice drops trtol to 1 with XSPICE devices present unless told otherwise
set xtrtol=7
save hit done
* the 5 fc decision is slow at small overdrive, and a largest step of 2 ns moved the walk by 0.3 ns
tran 1n 9.5u
let hit_level = v(hit)/supply
meas tran t_small when hit_level=0.5 rise=1 from=8u to=9u
meas tran t_large when hit_level=0.5 rise=1 from=9u to=9.5u
let walk_ns = ((t_small - 8u) - (t_large - 9u))*1e9
print walk_ns
.endc
.end
