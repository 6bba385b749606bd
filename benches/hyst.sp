threshold lsb and discriminator hysteresis in the channel
.param cdet=20p


vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

* threshold code 1, and 31 for the lsb
vcode code_src 0 0
rcode code_src code 1k

* a 40 na triangle drawn from qin
* the csa's dc feedback carries up to about 16 na, and above that shout sits about 0.4 mv per na
* below its baseline, so shout crosses vthr both ways at about 4 mv/us
cdet qin 0 {cdet}
iin qin 0 pwl(0 0 0.5u 0 4.5u 40n 8.5u 0)

xdut vdd 0 qin vref high code code code code low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.csparam supply={vdd}
.control
save shout hit xdut.vthr

* a largest step of 1.6 ns moved the ratio by at most 0.0003 from that of 0.4 ns at the four corners
tran 1.6n 8.5u

let dsv = v(shout) - v(xdut.vthr)
let hit_level = v(hit)/supply
meas tran vthr1 avg v(xdut.vthr) from=0.3u to=0.5u
meas tran t_fire when hit_level=0.5 rise=1 td=0.5u
meas tran t_clear when hit_level=0.5 fall=last

* trip points
* switching kicks shout by about 0.5 mv, so shout - vthr is read on its slope 150 ns and 50 ns
* before each edge and carried forward to the edge
let t_fire_a = t_fire - 150n
let t_fire_b = t_fire - 50n
let t_clear_a = t_clear - 150n
let t_clear_b = t_clear - 50n
meas tran fire_a find dsv at=$&t_fire_a
meas tran fire_b find dsv at=$&t_fire_b
meas tran clear_a find dsv at=$&t_clear_a
meas tran clear_b find dsv at=$&t_clear_b
let trip_fall = fire_b + (fire_b - fire_a)/2
let trip_rise = clear_b + (clear_b - clear_a)/2
let hyst_mv = (trip_rise - trip_fall)*1000
let offset_mv = (trip_rise + trip_fall)/2*1000

* hit rises more than once when the kick outruns the hysteresis
let high = hit_level gt 0.5
let last = length(high) - 1
let before = last - 1
let later = high[1,$&last]
let earlier = high[0,$&before]
let hit_rises = mean(later gt earlier)*last

set threshold1 = $&vthr1
set hysteresis = $&hyst_mv
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "hit_rises = $&hit_rises"

* the dac cascodes settle for microseconds after a code step, so code 31 is an operating point
alter vcode dc=$&supply
op
let lsb_mv = ($threshold1 - v(xdut.vthr))/30*1000
let ratio = $hysteresis/lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "ratio = $&ratio"
.endc
.end
