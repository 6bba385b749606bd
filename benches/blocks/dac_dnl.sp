current dac steps through every code
.param step=200n

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
iref vdd iref 1.25u

* vsref, the threshold string on out and the return; the dac's own current is read, because
* the string's current settles with 38 ns
vsref sref 0 0.6
rstring sref out 38.5k
cout out 0 1p
vsense out sink 0

* codes 0 to 31, one per step, from gates with 1 ns edges
vb0 b0 0 pulse(0 {vdd} {step} 1n 1n {step-1n} {2*step})
vb1 b1 0 pulse(0 {vdd} {2*step} 1n 1n {2*step-1n} {4*step})
vb2 b2 0 pulse(0 {vdd} {4*step} 1n 1n {4*step-1n} {8*step})
vb3 b3 0 pulse(0 {vdd} {8*step} 1n 1n {8*step-1n} {16*step})
vb4 b4 0 pulse(0 {vdd} {16*step} 1n 1n {16*step-1n} {32*step})

xdut vdd 0 sink sref iref b0 b1 b2 b3 b4 idac5

.csparam step={step}
.control
save sink i(vsense)
tran 1n 6.4u 0 5n

* each code read just before the next edge
let current = vector(32)
let code = 0
while code < 32
  let t = code*step + 0.9*step
  meas tran icode find i(vsense) at=$&t
  let current[code] = abs(icode)
  let code = code + 1
end

let lsb = (current[31] - current[0])/31
let dnl = (current[1,31] - current[0,30])/lsb - 1
let inl = (current - current[0])/lsb - vector(32)
let worst_dnl_lsb = vecmax(abs(dnl))
let worst_inl_lsb = vecmax(abs(inl))
let lsb_na = lsb*1e9
let zero_na = current[0]*1e9
print lsb_na zero_na worst_dnl_lsb worst_inl_lsb
.endc
.end
