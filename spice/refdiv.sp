.subckt refdiv vdd vss vref vsref

* divider
* the divider is kept stiff (8 kohm thevenin), because the dac draw from vsref still moves a
* little with the codes
xtop vref vsref vss rppd w=0.5e-6 l=19.6e-6 ; 10 kohm unit, 14.7 uA from vref at tt
xbot1 vsref bot1 vss rppd w=0.5e-6 l=19.6e-6
xbot2 bot1 bot2 vss rppd w=0.5e-6 l=19.6e-6
xbot3 bot2 bot3 vss rppd w=0.5e-6 l=19.6e-6
xbot4 bot3 vss vss rppd w=0.5e-6 l=19.6e-6

* filter
xfilt vsref vss cap_cmim w=80e-6 l=80e-6 ; 9.6 pF, 77 ns with the divider

.ends refdiv
