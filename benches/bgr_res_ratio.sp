bgr_res R1a against R0 at the core's operating point
* R1a and R1b each take 1.65 uA, about Vbe/R1, and R0 takes the 1.35 uA PTAT
* share, so va and vb sit near 0.65 V at tt and vx about 54 mV below vb.

.param ir1 = 1.65u
.param iptat = 1.35u
.csparam ir1 = {ir1}
.csparam iptat = {iptat}

Vdd vdd 0 {vdd}
Ia vdd va {ir1}
Ib vdd vb {ir1 + iptat}
Ix vx 0 {iptat}
Xdut va vb vx vr va_t vb_t 0 bgr_res

.control
op
let r1a = v(va) / ir1
let r0 = (v(vb) - v(vx)) / iptat
let ratio = r1a / r0
let r1a_kohm = r1a / 1e3
let r0_kohm = r0 / 1e3
echo "r1a_kohm = $&r1a_kohm"
echo "r0_kohm = $&r0_kohm"
echo "r1a_r0_ratio = $&ratio"
.endc
.end
