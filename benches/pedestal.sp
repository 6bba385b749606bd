reset pedestal, the reset switch cycled with no charge on cf, then 10 fc for the gain
.param cdet=20p

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vss vss 0 0
vref vref_src 0 0.6
rvref vref_src vref 100

xbias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias
xrefdiv vdd vss vref vsref refdiv
xcsa vdd vss qin csaout rst rstb vgfb ib_csa csa
xshaper vdd vss csaout shout vsref ib_ota shaper
.include ../spice/shaper.sp
cshout shout vss 1p
cdet qin vss {cdet}

* next stage on shout
* threshold code 31 keeps the discriminator from firing, and its output is not fed back, so
* the pulse below alone starts the reset cycle
xthreshold vdd vss vthr vsref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 ib_thr ib_trim threshold
.include ../spice/threshold.sp
xdisc vdd vss vthr shout hitdisc ib_disc disc
chitdisc hitdisc vss 20f
vhigh code_high 0 {vdd}
rthr0 code_high thr0 1k
rthr1 code_high thr1 1k
rthr2 code_high thr2 1k
rthr3 code_high thr3 1k
rthr4 code_high thr4 1k
rtrim0 vss trim0 1k
rtrim1 vss trim1 1k
rtrim2 vss trim2 1k
rtrim3 vss trim3 1k
rtrim4 code_high trim4 1k

* the reset comes first, because charge left on cf drains through the dc feedback only
* slowly and would mask the pedestal
vhit hit_src 0 pwl(0 0 0.3u 0 0.302u {vdd} 0.35u {vdd} 0.352u 0)
rhit hit_src hit 1k
ven en_src 0 {vdd}
ren en_src rst_en 1k
xreset vdd vss hit rst_en rst rstb reset_delay

* 10 fc drawn out of qin
iin qin vss pwl(0 0 1.5u 0 1.53u 181.8n 1.61u 0)

* wire loads as in the channel
xwqin qin vss cparasitic c=50f
xwcsaout csaout vss cparasitic c=30f
xwshout shout vss cparasitic c=40f
xwvthr vthr vss cparasitic c=20f
xwvsref vsref vss cparasitic c=60f
xwhit hitdisc vss cparasitic c=20f
xwrst rst vss cparasitic c=15f
xwrstb rstb vss cparasitic c=15f

* a tighter truncation error, because the default stalled with 'timestep too small' on the
* extracted discriminator in one run of this deck
.option trtol=1

.control
save shout qin csaout
tran 2n 2.1u

* rest state
let across = v(qin) - v(csaout)
meas tran offset avg across from=0.1u to=0.3u

* reset cycle, from the hit to well past the switch opening
* the start is part of the window, so neither excursion can come out negative
meas tran start find v(shout) at=0.3u
meas tran low min v(shout) from=0.3u to=1.4u
meas tran high max v(shout) from=0.3u to=1.4u

* gain
meas tran base10 avg v(shout) from=1.3u to=1.5u
meas tran bottom10 min v(shout) from=1.5u to=2u
let mv_per_fc = (base10 - bottom10)*1e3/10

let pedestal_fc = (start - low)*1e3/mv_per_fc
let rise_fc = (high - start)*1e3/mv_per_fc
let offset_mv = offset*1e3
echo "pedestal_fc = $&pedestal_fc"
echo "rise_fc = $&rise_fc"
echo "mv_per_fc = $&mv_per_fc"
echo "offset_mv = $&offset_mv"
.endc
.end
