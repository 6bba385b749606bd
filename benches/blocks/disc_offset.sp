discriminator input offset and hysteresis
.param ramp=15m

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
iib vdd ib 5u

* threshold side: the threshold string and its filter
vthr thr_src 0 0.58
rthr thr_src inp 38.5k
cthr inp 0 1p

* shaper side: a slow triangle about the threshold through the ota's output resistance
vsh sh_src 0 pwl(0 {0.58+ramp} 0.5u {0.58+ramp} 2.5u {0.58-ramp} 4.5u {0.58+ramp})
rsh sh_src inm 1k
csh inm 0 1p

xdut vdd 0 inp inm out ib disc
cout out 0 30f

.csparam supply={vdd}
.control
save inp inm out
tran 2n 4.5u

let level = v(out)/supply
let dv = v(inm) - v(inp)
meas tran t_fire when level=0.5 rise=1 td=0.5u
meas tran t_clear when level=0.5 fall=1 td=0.5u
meas tran trip_fall find dv at=$&t_fire
meas tran trip_rise find dv at=$&t_clear

* a trip delayed by the 15 mv/us ramp moves both trips outwards alike, so the mean holds
let offset_mv = (trip_rise + trip_fall)/2*1000
let hysteresis_mv = (trip_rise - trip_fall)*1000

* out must rise once and fall once; a kick that undoes a fresh decision adds edges
let high = level gt 0.5
let edges = 0
let index = 1
while index < length(high)
  if high[index] ne high[index - 1]
    let edges = edges + 1
  end
  let index = index + 1
end
print offset_mv hysteresis_mv edges
.endc
.end
