channel power at rest from vdd and vref, from a transient

vdd vdd 0 {vdd}
vref vref_src 0 0.6
rvref vref_src vref 100
vlow low 0 0
vhigh high 0 {vdd}

cdet qin 0 20p

xdut vdd 0 qin vref high low low low low low low low low high high shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p
chit hit 0 20f

.csparam supply={vdd}
.control
save i(vdd) i(vref)
tran 5n 3u
meas tran supply_current avg i(vdd) from=2u to=3u
meas tran reference_current avg i(vref) from=2u to=3u
let p_vdd_mw = -supply_current*supply*1e3
let p_vref_mw = -reference_current*0.6*1e3
let p_mw = p_vdd_mw + p_vref_mw
print p_vdd_mw p_vref_mw p_mw
.endc
.end
