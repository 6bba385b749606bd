.subckt channel vdd vss qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit

xbias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias
xrefdiv vdd vss vref vsref refdiv

xcsa vdd vss qin csaout rst rstb vgfb ib_csa csa
xshaper vdd vss csaout shout vsref ib_ota shaper
xthreshold vdd vss vthr vsref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 ib_thr ib_trim threshold
xdisc vdd vss vthr shout hit ib_disc disc
xreset vdd vss hit rst_en rst rstb reset_delay

* estimated wire loads
xwqin qin vss cparasitic c=50f
xwcsaout csaout vss cparasitic c=30f
xwshout shout vss cparasitic c=40f
xwvthr vthr vss cparasitic c=20f
xwvsref vsref vss cparasitic c=60f
xwhit hit vss cparasitic c=20f
xwrst rst vss cparasitic c=15f
xwrstb rstb vss cparasitic c=15f
xwbias1 ib_csa vss cparasitic c=20f
xwbias2 ib_ota vss cparasitic c=30f
xwbias3 ib_disc vss cparasitic c=30f
xwbias4 ib_thr vss cparasitic c=30f
xwbias5 ib_trim vss cparasitic c=30f
xwvgfb vgfb vss cparasitic c=20f

.ends
