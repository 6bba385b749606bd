shout's baseline after power-up, channel quiet as the trim logic holds it in reset

* vdd, the logic levels and vref ramp together from 0 in 1 us. The codes are the logic's
* levels in reset (threshold 31, trim 16, rst_en low), so no hit and no reset disturbs the csa
* while its input recovers from the power-up state.
.param tramp=1u
* 10 fC at 370 us gives the gain, after the baseline is read over 320 to 360 us (the times are
* written out in .control, which does not read .param)
.param tq=370u
* the pad; `make powerup` runs the deck as it is and with cdet=30p, the range's largest pad
.param cdet=20p

vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 1
vref vref_src 0 pwl(0 0 {tramp} 0.6)
rvref vref_src vref 100
vlow low 0 0
vhigh high_src 0 pwl(0 0 {tramp} {vdd})
rhigh high_src high 1k

* detector, and 10 fC (30 ns rise, 80 ns fall) after the baseline window
cdet qin 0 {cdet}
iin qin 0 pwl(0 0 {tq} 0 {tq+30n} 181.8n {tq+110n} 0)

xdut vdd 0 qin vref high high high high high low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

* a tighter truncation error, as in the start-up deck, for the extracted discriminator
.option trtol=1

.control
save v(shout) v(qin) v(xdut.csaout)
tran 20n 380u uic
meas tran base avg v(shout) from=320u to=360u
meas tran base_first avg v(shout) from=320u to=322u
meas tran base_last avg v(shout) from=358u to=360u
meas tran low min v(shout) from=370u to=375u
* the shaped pulse goes down for signal charge
let mv_per_fc = (base - low)*1e3/10
let tol = 0.1*mv_per_fc*1e-3
* shout's distance from its baseline in units of 0.1 fC, which starts far above 1 with shout at 0 V
let dist = abs(v(shout) - base)/tol
meas tran t_last when dist=1 cross=last from=0 to=360u
let settle_us = t_last*1e6
* the baseline's own drift over the window; a drift of a tenth of the band or more means the
* window is not final, and the settling time is printed as 999 us
let drift_fc = (base_last - base_first)/(mv_per_fc*1e-3)
if abs(drift_fc) >= 0.01
  let settle_us = 999
end
* how far shout rises above its baseline while csaout comes back from vdd, after the shaper's
* own start (within 0.2 mV of the baseline by 10 us at every corner run, with either pad)
meas tran high max v(shout) from=10u to=360u
let above_fc = (high - base)/(mv_per_fc*1e-3)
* csaout less the input at the start of the baseline window
meas tran csaout_v find v(xdut.csaout) at=320u
meas tran qin_v find v(qin) at=320u
let out_in_mv = (csaout_v - qin_v)*1e3
print settle_us above_fc mv_per_fc drift_fc out_in_mv
wrdata powerup.txt v(shout) v(xdut.csaout) v(qin)
.endc
.end
