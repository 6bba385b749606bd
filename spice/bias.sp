.subckt bias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb

* beta multiplier core, 4 uA a branch, ptat
* both nmos drains sit at nb under matched cascodes, because at l = 1 um drain-induced barrier
* lowering would add a supply- and process-dependent offset to ut ln 8, about 20 % between
* ss_1p08V_m40C and ff_1p32V_m40C
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; w/l 20 keeps 4 uA near weak inversion
xmn2a d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; eight copies of mn1 set ln(8) across the resistor
xmn2b d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2c d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2d d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2e d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2f d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2g d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2h d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrbias ns vss vss rppd w=1u l=56u ; ut ln 8 plus a little over 14.6 kohm is 4.4 uA at 27 c
xmc1 nc nc nb vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; cascode diode, holds d2 at nb
xmc2 pb nc d2 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; same size and current as mc1
xmp1 nc pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel for mirror accuracy over supply
xmp2 pb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up, off once nb rises
xmsu1 pb su vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the pmos gates down from the all-zero state
xmsu2 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 0.1 uA
xmsu3 su nb vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; overpowers the pull-up once the core runs

* output mirrors
xmo1 ib_csa pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmo2 ib_ota pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmo3 ib_disc pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA

* dac references, 2/7 of the core current
* two stacks of seven units of mp2 each, because a single narrow device set the ratio by
* its width-dependent threshold, 10 % high at ss and 16 % at ff
xmta0 ib_thr pb ta1 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.25 uA, a threshold lsb of 2.95 mV at 27 c
xmta1 ta1 pb ta2 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta2 ta2 pb ta3 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta3 ta3 pb ta4 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta4 ta4 pb ta5 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta5 ta5 pb ta6 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta6 ta6 pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb0 ib_thr pb tb1 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb1 tb1 pb tb2 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb2 tb2 pb tb3 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb3 tb3 pb tb4 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb4 tb4 pb tb5 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb5 tb5 pb tb6 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb6 tb6 pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra0 ib_trim pb ra1 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra1 ra1 pb ra2 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra2 ra2 pb ra3 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra3 ra3 pb ra4 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra4 ra4 pb ra5 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra5 ra5 pb ra6 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmra6 ra6 pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb0 ib_trim pb rb1 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb1 rb1 pb rb2 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb2 rb2 pb rb3 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb3 rb3 pb rb4 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb4 rb4 pb rb5 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb5 rb5 pb rb6 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb6 rb6 pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* csa feedback sink reference
xmo6 fbref pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmg1 fbref fbref vss vss sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 20 x the csa's feedback sink
xrg1 fbref vgfb vss rppd w=0.5u l=20u b=0 ; isolates the diode from the line to the csa

.ends
