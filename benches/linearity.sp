linearity, 10 fc then 100 fc at cdet, reset disabled

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

* 10 fc at 0.5 us, 100 fc at 3.5 us, each 30 ns up and 80 ns down
* the csa's dc feedback leaves a tail of about 0.8 us after each pulse, hence the wide spacing
cdet qin 0 {cdet}
iin qin 0 pwl(0 0 0.5u 0 0.53u 181.8n 0.61u 0 3.5u 0 3.53u 1.818u 3.61u 0)

xdut vdd 0 qin vref high high high high high low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
save shout xdut.csaout
tran 2n 4.1u

meas tran base10 avg v(shout) from=0.3u to=0.5u
meas tran bottom10 min v(shout) from=0.5u to=1u
meas tran base100 avg v(shout) from=3.3u to=3.5u
meas tran bottom100 min v(shout) from=3.5u to=4u
meas tran csa_base avg v(xdut.csaout) from=3.3u to=3.5u
meas tran csa_top max v(xdut.csaout) from=3.5u to=4u

let peak10_mv = (base10 - bottom10)*1e3
let peak100_mv = (base100 - bottom100)*1e3
let error_pct = abs(peak100_mv/(10*peak10_mv) - 1)*100
let csa_step_mv = (csa_top - csa_base)*1e3
echo "error_pct = $&error_pct"
echo "peak10_mv = $&peak10_mv"
echo "peak100_mv = $&peak100_mv"
echo "csa_step_mv = $&csa_step_mv"
.endc
.end
