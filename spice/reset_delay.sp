.subckt reset_delay vdd vss hit rst_en rst rstb

* local supply
* the block runs from its own filtered rail, because switching spikes drawn straight from vdd
* reach the csa output
xrfilt vdd vdl vss rppd w=0.5u l=38.5u ; about 20 kohm, droops about 0.1 V during a cycle
xcfilt vdl vss cap_cmim w=36.5u l=36.5u ; 2 pF

* hit latch, set on the rising edge of hit and cleared by the end of the reset pulse
* a hit shorter than the delay still resets, and a hit held high resets once
xmip hitb hit vdl vdl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin hitb hit vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* armed once hit has been low, disarmed by the cycle it starts
xmap1 a1 q vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap2 armed armedb a1 vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman1 armed q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman2 armed armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmap3 a2 hitb vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap4 armedb armed a2 vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman3 armedb hitb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman4 armedb armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set is hit, armed and enabled
* no cycle may start while the reset is disabled, because one begun by a hit during the trim
* search would close the switch as soon as rst_en rises
xmep1 enb rst_en vdl vdl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmen1 enb rst_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgs1 s1 hitb vdl vdl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgs2 s2 armedb s1 vdl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgs3 set enb s2 vdl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgs4 set hitb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgs5 set armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgs6 set enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cycle latch
xmlp1 q1 endp vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp2 q qb q1 vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln1 q endp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp3 q2 set vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp4 qb q q2 vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln3 qb set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln4 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch buffers
xmbp1 qn q vdl vdl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn1 qn q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp2 qd qn vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn2 qd qn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay past charge collection
* the timing caps are kept small, because charge drawn from vdd here reaches csaout through the
* supply resistance, multiplied by the csa's gain from vdd
xrdelay qd d1 vss rppd w=0.5u l=500u ; about 250 kohm, with xcdelay about 200 ns from hit to reset
xcdelay d1 vss cap_cmim w=18.2u l=18.2u ; 0.5 pF
xmdis1 d1 qn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties d1, so the next hit sees a full delay

* schmitt trigger on the delay node
* long devices hold the current drawn while d1 ramps through the thresholds to about 3 uA
xmsp1 sp1 d1 vdl vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp2 s1n d1 sp1 vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp3 sp1 s1n vss vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn1 sn1 d1 vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2 s1n d1 sn1 vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn3 sn1 s1n vdl vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdp dly s1n vdl vdl sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdn dly s1n vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch drivers, gated by rst_en
* the drivers are not starved, because slow edges skew rst against rstb and the skew kicks the
* csa output far more than a sharp edge does
xmgp1 rstb dly vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgp2 rstb rst_en vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn1 rstb dly g1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn2 g1 rst_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp rst rstb vdl vdl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset pulse width
xrwidth dly d2 vss rppd w=0.5u l=600u ; about 300 kohm, with xcwidth about 280 ns of reset at tt and 210 ns at ff
xcwidth d2 vss cap_cmim w=18.2u l=18.2u ; 0.5 pF
xmdis2 d2 s1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* schmitt trigger on the width node, sized as the one on d1
xmtp1 tp1 d2 vdl vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtp2 s2n d2 tp1 vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtp3 tp1 s2n vss vdl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn1 tn1 d2 vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn2 s2n d2 tn1 vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn3 tn1 s2n vdl vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmep endp s2n vdl vdl sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmen endp s2n vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
