csa output swing at 100 fc
.param cdet=20p qin=100f
.param ipk={2*qin/110n}

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib ib_ota ib_disc ib_thr ib_trim vgfb bias
xdut vdd vss in out rst rstb vgfb ib csa

* pad and detector
cdet in 0 {cdet}
iq in 0 pwl(0 0 1u 0 1.03u {ipk} 1.11u 0)

* switch held open by its driver
vrst rstd 0 0
rrst rstd rst 1k
vrstb rstbd 0 {vdd}
rrstb rstbd rstb 1k

* shaper input network
* shaper as the load
xshaper vdd vss out shout sref ib_ota shaper
.include ../spice/shaper.sp
vsref sref 0 0.45
cshout shout vss 1p

.control
save v(out) v(in)
tran 1n 2u
meas tran base avg v(out) from=0.9u to=1u
meas tran top max v(out) from=1u to=2u
let swing_v = top - base
echo "swing_v = $&swing_v"
echo "out_base_v = $&base"
.endc
.end
