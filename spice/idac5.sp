.subckt idac5 vdd vss out ret iref b0 b1 b2 b3 b4

* reference
* every cascode shares the units' gate at 160 times their w/l, so the units sit at a fixed
* drain voltage whether they feed out or ret
xmrc iref iref r vss sg13_lv_nmos w=256u l=2u ng=4 as=67.84p ad=48.64p ps=386.1u pd=257.5u ; self-cascode top, 16 um per unit in 64 um fingers to keep the extracted netlist short
xmref0 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sixteen units, so each unit sinks iref/16
xmref1 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref2 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref3 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref4 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref5 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref6 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref7 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref8 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref9 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref10 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref11 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref12 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref13 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref14 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref15 r iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0
xmu0_0 s0 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc0 d0 iref s0 vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xms0 out b0 d0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr0 ret bb0 d0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip0 bb0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin0 bb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1
xmu1_0 s1 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu1_1 s1 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 d1 iref s1 vss sg13_lv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xms1 out b1 d1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1 ret bb1 d1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip1 bb1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin1 bb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2
xmu2_0 s2 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2_1 s2 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2_2 s2 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2_3 s2 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 d2 iref s2 vss sg13_lv_nmos w=64u l=2u as=21.76p ad=21.76p ps=128.7u pd=128.7u
xms2 out b2 d2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 ret bb2 d2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip2 bb2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin2 bb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 3
xmu3_0 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_1 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_2 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_3 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_4 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_5 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_6 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3_7 s3 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3 d3 iref s3 vss sg13_lv_nmos w=128u l=2u ng=2 as=43.52p ad=24.32p ps=257.4u pd=128.8u
xms3 out b3 d3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 ret bb3 d3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip3 bb3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin3 bb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 4
xmu4_0 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_1 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_2 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_3 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_4 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_5 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_6 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_7 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_8 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_9 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_10 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_11 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_12 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_13 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_14 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4_15 s4 iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc4 d4 iref s4 vss sg13_lv_nmos w=256u l=2u ng=4 as=67.84p ad=48.64p ps=386.1u pd=257.5u ; fingers as in xmrc, since vgs moves with finger width
xms4 out b4 d4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 ret bb4 d4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip4 bb4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin4 bb4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends idac5
