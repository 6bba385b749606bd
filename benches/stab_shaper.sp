shaper loop gain by double injection at the ota output
.param cdet=20p

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

* the channel, with the shaper opened at the ota output
xbias vdd 0 ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias
xrefdiv vdd 0 vref vsref refdiv
cdet qin 0 {cdet}
xcsa vdd 0 qin csaout rst rstb vgfb ib_csa csa
xota vdd 0 vsref summing amp ib_ota ota_miller
vprobe amp shout dc 0 ac 0
iprobe 0 shout dc 0 ac 0
xnetwork 0 csaout summing shout crrc
xthreshold vdd 0 vthr vsref high low high low low low low low low high ib_thr ib_trim threshold
xdisc vdd 0 vthr shout hit ib_disc disc
xreset vdd 0 hit low rst rstb reset_delay
.include ../spice/shaper.sp
.include ../spice/threshold.sp

* wire loads as in the channel
xwqin qin 0 cparasitic c=50f
xwcsaout csaout 0 cparasitic c=30f
xwshout shout 0 cparasitic c=40f
xwvthr vthr 0 cparasitic c=20f
xwvsref vsref 0 cparasitic c=60f
xwhit hit 0 cparasitic c=20f
xwrst rst 0 cparasitic c=15f
xwrstb rstb 0 cparasitic c=15f
xwbias1 ib_csa 0 cparasitic c=20f
xwbias2 ib_ota 0 cparasitic c=30f
xwbias3 ib_disc 0 cparasitic c=30f
xwbias4 ib_thr 0 cparasitic c=30f
xwbias5 ib_trim 0 cparasitic c=30f
xwvgfb vgfb 0 cparasitic c=20f

* monitor and hit loads
cshout shout 0 1p
chit hit 0 20f

.control
save amp shout vsref vprobe#branch
op
let vsref_v = v(vsref)
let shout_v = v(shout)
echo "vsref_v = $&vsref_v"
echo "shout_v = $&shout_v"

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let tv = -ac1.v(amp)/ac1.v(shout)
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
