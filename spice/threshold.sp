.subckt threshold vdd vss vthr vsref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 ib_thr ib_trim

* dacs
xthr vdd vss vthr vsref ib_thr thr0 thr1 thr2 thr3 thr4 idac5
xtrim vdd vss tap vsref ib_trim trim0 trim1 trim2 trim3 trim4 idac5

* rthr
* the trim dac feeds a tap one third of the way down rthr, so its 62.5 na unit gives
* 1 mv against the threshold unit's 3 mv across the whole string
xra vsref tap vss rppd w=0.5e-6 l=31.3e-6 ; 16 kohm unit
xrb1 tap mid vss rppd w=0.5e-6 l=31.3e-6
xrb2 mid vthr vss rppd w=0.5e-6 l=31.3e-6

* trim centring
* sixteen trim units are sourced back into the tap, so trim code 16 leaves vthr at vsref - n * 3 mv
xcentre vdd vss tap ib_trim trim_centre

* vthr filter
xcthr vthr vsref cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pf, 48 ns with rthr and about 60 uv of kt/c

* wire loads
xwtap tap vss cparasitic c=20f
xwmid mid vss cparasitic c=20f
xwthr vthr vss cparasitic c=20f

.ends threshold
