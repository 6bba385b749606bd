hit train after the trim search, threshold code 1

.param tstart=8.0u
.param spacing=1u
.param cdet=20p

* supply, reference, clock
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

* detector: 80, 2, 20, 2, 80 fc at 1 us, 30 ns rise and 80 ns fall
cdet qin 0 {cdet}
iin qin 0 pwl(0 0
+ {tstart} 0 {tstart+30n} 1.4545u {tstart+110n} 0
+ {tstart+spacing} 0 {tstart+spacing+30n} 36.36n {tstart+spacing+110n} 0
+ {tstart+2*spacing} 0 {tstart+2*spacing+30n} 363.6n {tstart+2*spacing+110n} 0
+ {tstart+3*spacing} 0 {tstart+3*spacing+30n} 36.36n {tstart+3*spacing+110n} 0
+ {tstart+4*spacing} 0 {tstart+4*spacing+30n} 1.4545u {tstart+4*spacing+110n} 0)

xdut vdd 0 qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p

* trim search logic
xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic
.include trim_logic.sp
chitload hit 0 20f

* the armed latch keeps either state while hit is high at the operating point, so start it armed
.nodeset v(xdut.xreset.armed)={vdd} v(xdut.xreset.armedb)=0

.csparam supply={vdd}
.control
* ngspice drops trtol to 1 with XSPICE devices present unless told otherwise; 7 and steps over
* 5 ns stalled the co-simulation now and then
set xtrtol=3
save hit done shout trim4 trim3 trim2 trim1 trim0
tran 4n 13u 0 5n
wrdata hits.txt v(hit) v(done) v(shout)
let done_level = v(done)/supply
meas tran t_done when done_level=0.5 rise=1
let trim_code = (v(trim4)*16+v(trim3)*8+v(trim2)*4+v(trim1)*2+v(trim0))/supply
meas tran trim_found find trim_code at=7.9u
.endc
.end
