threshold lsb and discriminator hysteresis
.include ../spice/threshold.sp

vsup vdd 0 {vdd}
vrefsrc vref0 0 0.6
rref vref0 vref 100

* ptat references as the bias block delivers them
bthr vdd ib_thr i=1u*(temper+273.15)/300.15
btrim vdd ib_trim i=1u*(temper+273.15)/300.15
bdisc vdd ib_disc i=5u*(temper+273.15)/300.15

* codes: threshold n, trim 16
.param n0=0 n1=0 n2=0 n3=0 n4=0
vc0 c0s 0 {vdd*n0}
vc1 c1s 0 {vdd*n1}
vc2 c2s 0 {vdd*n2}
vc3 c3s 0 {vdd*n3}
vc4 c4s 0 {vdd*n4}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
vtlow tlow 0 0
vthigh thigh 0 {vdd}

xref vdd 0 vref vsref refdiv
xth vdd 0 vthr vsref c0 c1 c2 c3 c4 tlow tlow tlow tlow thigh ib_thr ib_trim threshold
cota vsref 0 100f

* shaper output stand-in: 2.5 mv/us triangle around vthr
.param vc=0.45
vshout shout0 0 pwl(0 {vc+0.010} 1u {vc+0.010} 9u {vc-0.010} 17u {vc+0.010})
rshout shout0 shout 1k
xdisc vdd 0 vthr shout hit ib_disc disc
chit hit 0 25f

.control
save v(vthr) v(shout) v(hit) v(vsref) i(vsup) i(vrefsrc)
op
let tmp = v(vthr)
set vthr0 = $&tmp
alterparam n0=1
alterparam n1=1
alterparam n2=1
alterparam n3=1
alterparam n4=1
reset
op
let tmp = v(vthr)
set vthr31 = $&tmp
alterparam n0=0
alterparam n1=0
alterparam n2=0
alterparam n3=0
alterparam n4=0
alterparam vc=$vthr0
reset
tran 5n 17u
let lsb_mv = ($vthr0 - $vthr31)/31*1000
let dsv = v(shout) - v(vthr)
meas tran trip_fall find dsv when v(hit)={vdd/2} rise=1
meas tran trip_rise find dsv when v(hit)={vdd/2} fall=1
meas tran ivdd avg i(vsup) from=0.5u to=1u
meas tran ivref avg i(vrefsrc) from=0.5u to=1u
let hyst_mv = (trip_rise - trip_fall)*1000
let ratio = hyst_mv/lsb_mv
let offset_mv = (trip_rise + trip_fall)/2*1000
let idd_ua = -ivdd*1e6
let iref_ua = -ivref*1e6
echo "lsb_mv = $&lsb_mv"
echo "hyst_mv = $&hyst_mv"
echo "ratio = $&ratio"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
