csa loop gain with the reset switch closed
.param cdet=20p

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib ib_ota ib_disc ib_thr ib_trim vgfb bias
xdut vdd vss probe_gate in out rst rstb vgfb ib csa_amp
.include ../spice/csa.sp

* tian probe, between the feedback node and the input gate
vprobe in probe_gate dc 0 ac 0
iprobe 0 probe_gate dc 0 ac 0

cdet in 0 {cdet}
vrst rstd 0 {vdd}
rrst rstd rst 1k
vrstb rstbd 0 0
rrstb rstbd rstb 1k
* shaper as the load, its reference from refdiv
xshaper vdd vss out shout sref ib_ota shaper
.include ../spice/shaper.sp
vref vref_src 0 0.6
rvref vref_src vref 100
xrefdiv vdd vss vref sref refdiv
cshout shout vss 1p

.control
save v(probe_gate) i(vprobe)

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1e3 1e10
let vvolt = v(probe_gate)
let ivolt = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1e3 1e10
let vv = ac1.vvolt
let iv = ac1.ivolt
let vc = v(probe_gate)
let ic = i(vprobe)
let loop = 1/(1 - 1/(2*(iv*vc - vv*ic) - vv - ic))
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
meas ac ugf when loopmag=1 fall=last
meas ac phase find loopdeg at=ugf
let turns = floor((loopdeg[0] + 180)/360)
let pm_deg = phase - 360*turns
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
