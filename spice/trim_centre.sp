.subckt trim_centre vdd vss out iref

* sixteen trim units sourced back into out
* a quarter-scale copy of the dac's cascoded unit feeds a 1:4 pmos mirror
xmc0 csink iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 csink iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 csink iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3 csink iref vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcc cdiode iref csink vss sg13_lv_nmos w=64u l=2u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; same cascode as the dac units
xmcd cdiode cdiode vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmco0 out cdiode vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmco1 out cdiode vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmco2 out cdiode vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmco3 out cdiode vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends trim_centre
