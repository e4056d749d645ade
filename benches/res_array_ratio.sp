* Inigap resistor array: R2A against R1
* R2A against R1 from DC currents, at the core's operating point
* VA = VB = VDD/4 (0.30 V at 1.2 V, the core's VA), QB one PTAT drop (UT ln 8 = 54 mV) below VB,
* VBG at Vref. Only R2A meets VA and only R1 meets QB, so each source's current is its string's.
XDUT va vb qb vbg 0 res_array
VVA va 0 {vdd/4}
VVB vb 0 {vdd/4}
VQB qb 0 {vdd/4 - 0.054}
VVBG vbg 0 0.6
.control
* figures:
*   r2a_r1          R2A/R1
*   r2a_r1_err_pct  R2A/R1 against the count ratio, in %; a unit too many or too few in R1 is 4%
* the unit counts of scripts/gen_res_array.py
let n_r1 = 23
let n_r2 = 34
op
let r2a = v(va)/(-i(vva))
let r1 = (v(vb) - v(qb))/i(vqb)
let ratio = r2a/r1
let err = (ratio/(n_r2/n_r1) - 1)*100
echo "r2a_r1 = $&ratio"
echo "r2a_r1_err_pct = $&err"
.endc
.end
