.subckt bias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb

* ptat beta multiplier, 4.3 uA a branch
* matched cascodes hold both nmos drains at nb, because drain-induced barrier lowering at
* l = 1 um would otherwise move the voltage across the resistor with supply and process
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2a d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2b d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2c d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2d d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2e d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2f d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2g d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmn2h d2 nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrbias ns vss vss rppd w=1u l=56u
xmc1 nc nc nb vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmc2 pb nc d2 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmp1 nc pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 pb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up, off once nb rises
xmsu1 pb su vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsu2 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 0.3 uA at tt
xmsu3 su nb vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output mirrors
xmo1 ib_csa pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo2 ib_ota pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo3 ib_disc pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dac references, 2/7 of the core current
* each reference is two stacks of seven mp2 units, because a single narrow device mirrors
* with a width-dependent threshold and misses the ratio at the corners
xmta0 ib_thr pb ta1 vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
xmo4 fbref pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 uA
xmg1 fbref fbref vss vss sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrg1 fbref vgfb vss rppd w=0.5u l=20u b=0 ; isolates the diode from the line to the csa

.ends
