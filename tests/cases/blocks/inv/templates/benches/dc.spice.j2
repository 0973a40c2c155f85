* inv dc bench: corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }}
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vin in 0 0
X1 vdd vss in out inv
.control
dc Vin 0 {{ vdd }} {{ step }}
let d = v(out) - v(in)
meas dc vm find v(in) when d=0
let n = length(v(out)) - 1
let voh = v(out)[0]
let vol = v(out)[n]
let ileak_lo = abs(i(vdd)[0])
let ileak_hi = abs(i(vdd)[n])
let gain = vecmax(abs(deriv(v(out))))
echo INV vm=$&vm voh=$&voh vol=$&vol ileak_lo=$&ileak_lo ileak_hi=$&ileak_hi gain=$&gain
quit
.endc
.end
