.subckt csa vdd vss in out rst rstb vgfb ib
xamp vdd vss in in out rst rstb vgfb ib csa_amp
.ends

* the amplifier with its input gate on a port of its own, so the loop can be probed
.subckt csa_amp vdd vss gate in out rst rstb vgfb ib

* bias
xnref ib ib vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA reference diode
xnsink fold ibf vss vss sg13_lv_nmos w=136u l=4u ng=16 as=28.39p ad=25.84p ps=159.7u pd=142.1u ; 38 x ib, long for output resistance
xnbp bp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA into the load diode
xpbp bp bp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; load reference diode
xpbc cn bp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 uA into the cascode diode
xnbc cn cn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow so the fold node sits near 0.3 V

* sink gate filter
xrfilt ib ibf vss rppd w=0.5u l=400u b=0 ; about 200 kohm, with the cap a 80 khz pole
xcfilt ibf vss cap_cmim w=80u l=80u ; 10 pF, keeps the reference noise out of the sink

* cascode and load gate filters
xrcasf cn cnf vss rppd w=0.5u l=400u b=0 ; about 200 kohm, keeps the cascode bias noise off the fold node
xccasf cnf vss cap_cmim w=58u l=58u ; 5 pf, 160 khz with the resistor
xrloadf bp bpf vss rppd w=0.5u l=400u b=0 ; about 200 kohm, the load's gate sees no reference noise
xcloadf vdd bpf cap_cmim w=58u l=58u ; 5 pf to vdd so supply steps reach the gate too

* amplifier
xpin fold gate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u ; 340 uA in moderate inversion, 5 um fingers
xncas out cnf fold vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=56.64u pd=43.04u ; wide so its gate-source drop stays small, long for gain
xpload out bpf vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 40 uA, wide for 0.12 V of headroom, long for gain
xcf in out cap_cmim w=18.2u l=18.2u ; 0.5 pF

* dc feedback
xpfd fbgate fbgate out vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode from out, so the gate follows out
xnfd fbgate vgfb vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/20 of the 1 uA reference
xpfb in fbgate out vdd sg13_lv_pmos w=2.4u l=5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 1/4 of the diode, about 13 nA at full swing, 2 Mohm at rest
* the input gate leaks about 0.1 nA into in at tt, and the reset switch shorts the drop that this
* leaves across xpfb, so every reset takes ig times the 1 us decay (0.1 fC) off cf. A stronger xpfb
* costs sensitivity and linearity at ff, because small pulses then decay faster than large ones.
xpclamp in in out vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls in up from the power-up state, off below 0.3 V of signal

* reset switch
xnsw in rst out vss sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; about 50 kohm at the slow corner
xpsw in rstb out vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 50 kohm at the fast corner

* dummies on both sides
* the output side needs its own pair, because at the fast corner the pmos half's charge there
* kicks csaout by several mV for a few ns when the switch opens, and the shaper passes that
* edge on as a pedestal of about 0.2 fC
xndum in rstb in vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half the nmos half, for the input side's share
xpdum in rst in vdd sg13_lv_pmos w=0.25u l=1.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half the pmos half
xndumout out rstb out vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; the same pair for the output side's share
xpdumout out rst out vdd sg13_lv_pmos w=0.25u l=1.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
.ends
