pile-up of 40 fc hits at threshold code 20, 1 us apart

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

cdet qin 0 {cdet}
iin qin 0 pwl(0 0 1u 0 1.03u 727.3n 1.11u 0 2u 0 2.03u 727.3n 2.11u 0 3u 0 3.03u 727.3n 3.11u 0)

* threshold code 20, trim 16, reset enabled
xdut vdd 0 qin vref low low high low high low low low low high high shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
save xdut.csaout hit
tran 2n 4u
meas tran before1 avg v(xdut.csaout) from=0.9u to=1u
meas tran before4 avg v(xdut.csaout) from=3.9u to=4u
let pileup_mv = abs(before4 - before1)*1e3
meas tran hits integ v(hit) from=0.9u to=4u
print pileup_mv
.endc
.end
