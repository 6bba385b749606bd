start-up of the channel from the all-zero state, supply ramped in 1 us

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

.control
save i(vdd) xdut.ib_csa
tran 10n 30u uic
meas tran supply_final avg i(vdd) from=28u to=30u
let target = 0.9*supply_final
meas tran t_settle when i(vdd)=target fall=last
let settle_us = (t_settle - 1u)*1e6
let final_ua = -supply_final*1e6
if final_ua < 500
  let settle_us = 999
end
print settle_us final_ua
.endc
.end
