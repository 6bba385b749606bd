.subckt disc vdd vss inp inm out ib

* bias
xmb ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; ib diode, 5 ua
xml pbias ib vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1:1 leg to the pmos diode
xmpd pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four tail units, 1.25 ua each
xmt tail pbias vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; sixteen units, 20 ua tail, low vsd for input headroom

* input pair and loads
xm1 a inp tail vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; weak inversion at 10 ua for ptat hysteresis
xm2 b inm tail vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xm3 a a vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; diode load, small node cap for speed
xm4 b b vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* hysteresis
* a tail unit twenty times as long steers 1/320 of the tail into the winning side, so the
* hysteresis is a fixed fraction of the weak-inversion pair's id/gm and scales with absolute
* temperature like the threshold lsb (0.8 mv at 27 c)
xmh hyst pbias vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 60 na
xmha a out hyst vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch
xmhb b outb hyst vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gain stage
xm8 mir b vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1:1 copy of the load currents
xm9 c a vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm10 mir mir vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; up to 20 ua at 1.08 v
xm11 c mir vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output
xmi1n outb c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, light load on c
xmi1p outb c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n out outb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 20 ff and two gates
xmi2p out outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends disc
