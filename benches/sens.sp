sensitivity, 10 fc at cdet, reset disabled

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

cdet qin 0 {cdet}
iin qin 0 pwl(0 0 0.5u 0 0.53u 181.8n 0.61u 0)

xdut vdd 0 qin vref high high high high high low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
save shout
tran 2n 1.1u
meas tran baseline avg v(shout) from=0.3u to=0.5u
meas tran bottom min v(shout) from=0.5u to=1u
let mv_per_fc = (baseline - bottom)*1e3/10
print mv_per_fc
.endc
.end
