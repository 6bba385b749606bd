.subckt shaper vdd vss in out vsref ib
xota vdd vss vsref summing out ib ota_miller
xnetwork vss in summing out crrc
.ends shaper

.subckt crrc vss in summing out
xcin coupled in cap_cmim w=36.5u l=36.5u ; 2 pF, 45 ns with rin
xrin coupled summing vss rppd w=1u l=88u b=0 ; 23 kohm, its 20 nV/rtHz adds to the csa output noise unscaled
xrf summing out vss rppd w=1u l=545u b=0 ; 140 kohm, sets 2.9 mV/fC at 20 pF
xcf summing out cap_cmim w=15.5u l=15.5u ; 0.36 pF, 50 ns with rf

* wire loads
xwcoupled coupled vss cparasitic c=20f
xwsumming summing vss cparasitic c=20f
.ends crrc
