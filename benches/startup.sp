bias start-up from the all-zero state, supply ramped in 1 us, channel as its load

vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 0.6)
rvref vref_src vref 100
vlow low 0 0
vhigh high_src 0 pwl(0 0 1u {vdd})
rhigh high_src high 1k

cdet qin 0 20p

xdut vdd 0 qin vref high low low low low low low low low high high shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

* a tighter truncation error, because the default stalled with 'timestep too small' on the
* extracted discriminator in one run of this deck
.option trtol=1

* the csa's 10 ua output of the bias mirror, read as its device current
.control
save @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
tran 10n 20u uic
let bias_current = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
meas tran bias_final avg bias_current from=18u to=20u
let target = 0.9*bias_final
meas tran t_settle when bias_current=target rise=last
let settle_us = (t_settle - 1u)*1e6
if settle_us < 0
  let settle_us = 0
end
let final_ua = bias_final*1e6
if final_ua < 2
  let settle_us = 999
end
print settle_us final_ua
.endc
.end
