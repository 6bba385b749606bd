vsref step when both dac codes go from 31 to 0
.param cdet=20p

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0

* codes 31 then 0, one edge for all ten pins
* the step runs downwards because at codes 0 the discriminator fires at rest, and the operating
* point then needs the transient fallback
vcode code_src 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
rcode code_src code 1k

cdet qin 0 {cdet}
xdut vdd 0 qin vref code code code code code code code code code code low shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.control
save xdut.vsref xdut.vthr
tran 5n 7u
meas tran vs_before find v(xdut.vsref) at=2.9u
meas tran vs_after find v(xdut.vsref) at=7u
meas tran vthr_before find v(xdut.vthr) at=2.9u
meas tran vthr_after find v(xdut.vthr) at=7u
let dv_mv = abs(vs_after - vs_before)*1000
let vsref_v = vs_before
echo "dv_mv = $&dv_mv"
echo "vsref_v = $&vsref_v"
.endc
.end
