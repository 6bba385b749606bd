enc at cdet, .noise at shout over the gain for 10 fc, reset switch open

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

cdet qin 0 {cdet}
iin qin 0 pwl(0 0 2u 0 2.03u 181.8n 2.11u 0) ac 1

xdut vdd 0 qin vref high low high low low low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
tran 1n 2.6u
meas tran baseline avg v(shout) from=1.8u to=2u
meas tran bottom min v(shout) from=2u to=2.5u
let volts_per_electron = (baseline - bottom)/(10e-15/1.602177e-19)
noise v(shout) iin dec 20 1k 1g
setplot noise2
let vnoise_uv = onoise_total*1e6
let enc_e = onoise_total/tran1.volts_per_electron
print vnoise_uv enc_e
.endc
.end
