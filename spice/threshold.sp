.subckt threshold vdd vss vthr vsref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 ib_thr ib_trim

* dacs
xthr vdd vss vthr vsref ib_thr thr0 thr1 thr2 thr3 thr4 idac5
xtrim vdd vss tap vsref ib_trim trim0 trim1 trim2 trim3 trim4 idac5

* rthr
* five equal units with the trim dac on the tap below the first, so at tt the threshold lsb
* is 2.95 mV (1 fC) and the trim lsb 0.59 mV (0.2 fC)
xra vsref tap vss rppd w=0.5e-6 l=14.89e-6 ; 7.7 kohm unit
xrb1 tap n1 vss rppd w=0.5e-6 l=14.89e-6
xrb2 n1 n2 vss rppd w=0.5e-6 l=14.89e-6
xrb3 n2 n3 vss rppd w=0.5e-6 l=14.89e-6
xrb4 n3 vthr vss rppd w=0.5e-6 l=14.89e-6

* trim centring
* sixteen trim units are sourced back into the tap, so trim code 16 leaves vthr at vsref - n lsb
xcentre vdd vss tap ib_trim trim_centre

* vthr filter
xcthr vthr vsref cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pF, 38 ns with rthr

* wire loads
xwtap tap vss cparasitic c=20f
xwstring n2 vss cparasitic c=20f
xwthr vthr vss cparasitic c=20f

.ends threshold
