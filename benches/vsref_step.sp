vsref step when both dac codes go from 0 to 31
.include ../spice/threshold.sp

vsup vdd 0 {vdd}
vrefsrc vref0 0 0.6
rref vref0 vref 100

* ptat references as the bias block delivers them
bthr vdd ib_thr i=1u*(temper+273.15)/300.15
btrim vdd ib_trim i=1u*(temper+273.15)/300.15

* codes 0 then 31, one edge for all ten pins
vcode code0 0 pwl(0 0 3u 0 3.001u {vdd})
rc0 code0 c0 1k
rc1 code0 c1 1k
rc2 code0 c2 1k
rc3 code0 c3 1k
rc4 code0 c4 1k
rt0 code0 t0 1k
rt1 code0 t1 1k
rt2 code0 t2 1k
rt3 code0 t3 1k
rt4 code0 t4 1k

xref vdd 0 vref vsref refdiv
xth vdd 0 vthr vsref c0 c1 c2 c3 c4 t0 t1 t2 t3 t4 ib_thr ib_trim threshold

* loads: shaper input gate on vsref, discriminator on vthr
cota vsref 0 100f
bdisc vdd ib_disc i=5u*(temper+273.15)/300.15
vshout shout0 0 0.45
rshout shout0 shout 1k
xdisc vdd 0 vthr shout hit ib_disc disc
chit hit 0 25f

.control
save v(vsref) v(vthr)
tran 5n 7u
meas tran vs_before find v(vsref) at=2.9u
meas tran vs_after find v(vsref) at=7u
meas tran vthr_before find v(vthr) at=2.9u
meas tran vthr_after find v(vthr) at=7u
let dv_mv = abs(vs_after - vs_before)*1000
let vsref_v = vs_before
echo "dv_mv = $&dv_mv"
echo "vsref_v = $&vsref_v"
.endc
.end
