.subckt bias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb

* beta multiplier core, 4 uA a branch, ptat
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u ; w/l 20 keeps 4 uA near weak inversion
xmn2a pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u ; eight copies of mn1 set ln(8) across the resistor
xmn2b pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2c pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2d pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2e pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2f pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2g pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2h pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xrbias ns vss vss rppd w=1u l=67u ; n ut ln 8 over 17.5 kohm is 4 uA at 27 c
xmp1 nb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel for mirror accuracy over supply
xmp2 pb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up, off once nb rises
xmsu1 pb su vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the pmos gates down from the all-zero state
xmsu2 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 0.1 uA
xmsu3 su nb vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; overpowers the pull-up once the core runs

* output mirrors
xmo1 ib_csa pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmo2 ib_ota pb vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmo3 ib_disc pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xmo4 ib_thr pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmo5 ib_trim pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA

* csa feedback sink reference
xmo6 fbref pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmg1 fbref fbref vss vss sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 20 x the csa's feedback sink
xrg1 fbref vgfb vss rppd w=0.5u l=20u b=0 ; isolates the diode from the line to the csa

.ends
