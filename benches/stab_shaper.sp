shaper loop gain by double injection at the ota output
.include ../spice/ota_miller.sp
.include ../spice/shaper.sp

vsupply vdd 0 {vdd}
xbias vdd 0 ib_csa ib ib_disc ib_thr ib_trim vgfb bias

* reference divider and csa output models
vreference reference 0 0.45
rreference reference vsref 11k
xcreference vsref 0 cap_cmim w=36.5u l=36.5u
vcsa csa 0 0.8
rcsa csa in 2k

* ota and the shaper network, broken at the ota output
xota vdd 0 vsref summing amp ib ota_miller
vprobe amp out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xnetwork 0 in summing out crrc

* monitor and discriminator loads
cmonitor out 0 1p
cdisc out 0 20f

.control
save amp out vprobe#branch
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let tv = -ac1.v(amp)/ac1.v(out)
let ti = -ac2.i(vprobe)/(1+ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loopmag = abs(loop)
let loopphase = 180/pi*cph(loop)
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopphase at=ugf
let pm_deg = 180+phase
let ugf_mhz = ugf/1e6
let dc_gain_db = db(loopmag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_gain_db"
.endc
.end
