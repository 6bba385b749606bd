.subckt csa vdd vss in out rst rstb vgfb ib
xamp vdd vss in in out rst rstb vgfb ib csa_amp
.ends

* the amplifier with its input gate on a port of its own, so the loop can be probed
.subckt csa_amp vdd vss gate in out rst rstb vgfb ib

* bias
xnref ib ib vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsink fold ibf vss vss sg13_lv_nmos w=170u l=4u ng=20 as=34.85p ad=32.3p ps=195.2u pd=177.6u ; 42.5 times xnref, about 500 uA
xnbp bp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbp bp bp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpbc cn bp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnbc cn cn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow and long, so the fold node sits near 0.39 V

* sink gate filter
xrfilt ib ibf vss rppd w=0.5u l=800u b=0 ; 420 kohm, 40 kHz with xcfilt, to halve the bias noise at the sink
xcfilt ibf vss cap_cmim w=80u l=80u ; 9.6 pF

* cascode and load gate filters
xrcasf cn cnf vss rppd w=0.5u l=400u b=0
xccasf cnf vss cap_cmim w=58u l=58u ; 5 pF, 155 kHz with xrcasf
xrloadf bp bpf vss rppd w=0.5u l=400u b=0
xcloadf vdd bpf cap_cmim w=58u l=58u ; 5 pF to vdd, so supply steps reach the load gate too

* amplifier
xpin fold gate vdd vdd sg13_lv_pmos w=1200u l=0.2u ng=240 as=229.5p ad=228p ps=1301.8u pd=1291.2u ; about 460 uA at gm/Id 24, wide for the series noise at the shortest shaping, short because its gate leaks less
xncas out cnf fold vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=56.64u pd=43.04u
xpload out bpf vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; about 40 uA, saturation voltage about 0.18 V
xcf in out cap_cmim w=18.2u l=18.2u ; 0.5 pF

* dc feedback
xpfd fbgate fbgate out vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnfd fbgate vgfb vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sinks about 50 nA through xpfd
* xpfb is kept weak, because a stronger one at ff lets small pulses decay faster than large
* ones and costs sensitivity and linearity
xpfb in fbgate out vdd sg13_lv_pmos w=2.4u l=5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 1/4 of xpfd, 2 Mohm at rest and about 15 nA at full swing
xpclamp in in out vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls in up from the power-up state, under 1 nA below 0.28 V of signal

* reset switch
xnsw in rst out vss sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpsw in rstb out vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummies on both sides
* the output side has its own half-size pair, because at ff the pmos half's charge kicks csaout
* when the switch opens and the shaper passes the kick on as a pedestal
xndum in rstb in vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdum in rst in vdd sg13_lv_pmos w=0.25u l=1.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xndumout out rstb out vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdumout out rst out vdd sg13_lv_pmos w=0.25u l=1.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
.ends
