bgr_bjt dVbe of Q1 against Q8 at equal emitter currents, over VT ln 8
* Each emitter takes 2 uA, the middle of the core's 1.5 to 3 uA a branch, so
* the Q8 units run at an eighth of Q1's current density.

.param iunit = 2u

Vdd vdd 0 {vdd}
I1 vdd e1 {iunit}
I8 vdd e8 {iunit}
Xdut e1 e8 0 bgr_bjt

* thermal voltage at the run's own temperature
Bvt vt 0 V = 8.617333e-5 * (temper + 273.15)

.control
op
let dvbe = v(e1) - v(e8)
let ratio = dvbe / (v(vt) * ln(8))
let vbe1 = v(e1)
let dvbe_mv = dvbe * 1e3
echo "vbe1_v = $&vbe1"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&ratio"
.endc
.end
