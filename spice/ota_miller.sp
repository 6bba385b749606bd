.subckt ota_miller vdd vss inp inm out ib

* bias
xnbias ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnmirror pbias ib vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; low overdrive, so the tail keeps 0.17 V at ss_1p08V_m40C

* input stage
xptail tail pbias vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.8u pd=107.6u
xpinp stage1 inp tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xpinm mirror inm tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xnload mirror mirror vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnout1 stage1 mirror vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output stage
xndrive out stage1 vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xpsource out pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

* compensation
xrzero stage1 comp vss rppd w=1u l=5u b=0 ; 1.35 kohm, moves the zero into the left half plane
xcc comp out cap_cmim w=29u l=29u ; 1.3 pF, gbw about 60 MHz
.ends ota_miller
