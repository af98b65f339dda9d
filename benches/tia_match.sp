tia against tia_ref: dark trip-point mismatch
* Dark; photodiode 0.5 pF through 50 ohm, 0.1 pF pad; 35 fF on OUT and on REF
* Run over mismatch samples: REF - OUT is stage 1's input offset from the input side
* Figures: ref_minus_out_mv (dark), vout_v
.include ../spice/tia.spice
.include ../spice/tia_ref.spice

VDD vdd 0 {vdd}

* photodiode
CPD pdn 0 0.5p
RPD pdn ipd 50
CPAD ipd 0 0.1p

XTIA vdd 0 ipd out vb vc vn tia
XREF vdd 0 vb vc vn ref tia_ref
CLO out 0 35f
CLR ref 0 35f

.control
op
let vout_v = v(out)
let ref_minus_out_mv = (v(ref) - v(out))*1000
echo "vout_v = $&vout_v"
echo "ref_minus_out_mv = $&ref_minus_out_mv"
.endc
.end
