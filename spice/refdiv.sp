.subckt refdiv vdd vss vref vsref

* divider
* kept stiff (8 kohm thevenin) because the dac cascodes still let the vsref draw move
* by about 0.3% between codes 0 and 31 at the hot corner
xtop vref vsref vss rppd w=0.5e-6 l=19.6e-6 ; 10 kohm unit, 14 ua from vref at tt
xbot1 vsref bot1 vss rppd w=0.5e-6 l=19.6e-6 ; four units to ground
xbot2 bot1 bot2 vss rppd w=0.5e-6 l=19.6e-6
xbot3 bot2 bot3 vss rppd w=0.5e-6 l=19.6e-6
xbot4 bot3 vss vss rppd w=0.5e-6 l=19.6e-6

* filter
xfilt vsref vss cap_cmim w=80e-6 l=80e-6 ; 9.6 pf, 77 ns with the divider

.ends refdiv
