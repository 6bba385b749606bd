enc at cdet, .noise at shout over the gain for 10 fc, reset switch open

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

cdet qin 0 {cdet}
iin qin 0 pwl(0 0 0.5u 0 0.53u 181.8n 0.61u 0) ac 1

xdut vdd 0 qin vref high high high high high low low low low high low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
tran 2n 1.1u
meas tran baseline avg v(shout) from=0.3u to=0.5u
meas tran csa_baseline avg v(xdut.csaout) from=0.3u to=0.5u
meas tran bottom min v(shout) from=0.5u to=1u
let volts_per_electron = (baseline - bottom)/(10e-15/1.602177e-19)

* the noise analysis solves its own operating point, which must be the transient's rest state
op
let op_shout_mv = (v(shout) - tran1.baseline)*1e3
let op_csaout_mv = (v(xdut.csaout) - tran1.csa_baseline)*1e3
print op_shout_mv op_csaout_mv
let op_off = abs(op_shout_mv) gt 10 or abs(op_csaout_mv) gt 10
if op_off
  echo "Error: the operating point is more than 10 mV off the transient's rest state"
else
  noise v(shout) iin dec 20 1k 1g
  setplot noise2
  let vnoise_uv = onoise_total*1e6
  let enc_e = onoise_total/tran1.volts_per_electron
  print vnoise_uv enc_e
end
.endc
.end
