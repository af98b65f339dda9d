ormtia power-up: the chain from a supply ramp
* VDD rises from 0 in {tr} (1 us); IREF's 10 uA and the logic inputs rise with it (code 63 is every
* bit at VDD, DC_EN at VDD, TEST_EN at 0), through the usual 1 kohm. Dark.
* settle_us: from VDD starting to rise until OUTP - OUTN stays within 10 mV of its value at 300 us;
* overshoot_mv: its largest excursion past that value (after it first crosses it, from 3 us on).
* Then code 32 with a 2 us ramp (the review's E8 case): settle32_us, the same to within 2 mV of its
* value at 800 us (the VGA offset loop is slow at code 32). resid_mv, resid32_mv: REF - tia OUT at
* the end (the mean-current loop's settled input offset, near 0 when the loop is alive); drift_mv,
* drift32_mv: OUTP - OUTN at the end less 50 us before. uns_end: vga_offset's window UNS over VDD at
* the end of the code-63 run (settled dark: the window must have closed).
.param code=63 tr=1u
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.include ../spice/ormtia_afe.spice

* SUPPLY, REFERENCE AND PHOTODIODE
VDD vdd 0 pwl(0 0 {tr} {vdd})
IREF iref 0 pwl(0 0 {tr} 10u)
Cpd pd 0 0.5p
Rpd pd ipd 50
Cpad ipd 0 0.1p
Ipd 0 pd dc 0

* LOGIC: each input a fraction of VDD, through 1 kohm
Ec0 c0d 0 vdd 0 {b0}
Ec1 c1d 0 vdd 0 {b1}
Ec2 c2d 0 vdd 0 {b2}
Ec3 c3d 0 vdd 0 {b3}
Ec4 c4d 0 vdd 0 {b4}
Ec5 c5d 0 vdd 0 {b5}
Eden dend 0 vdd 0 1
Rc0 c0d c0 1k
Rc1 c1d c1 1k
Rc2 c2d c2 1k
Rc3 c3d c3 1k
Rc4 c4d c4 1k
Rc5 c5d c5 1k
Rten ten 0 1k
Rden dend den 1k

XAFE vdd 0 iref ipd outp outn c0 c1 c2 c3 c4 c5 ten den ormtia_afe
Clp outp 0 200f
Cln outn 0 200f

.control
save v(outp) v(outn) v(xafe.ref) v(xafe.tia_out) v(xafe.uns) v(vdd)
tran 20n 300u 0 50n uic
let vd = v(outp) - v(outn)
meas tran vfin find vd at=300u
meas tran v250 find vd at=250u
let late = time * (abs(vd - vfin) gt 0.01)
meas tran tset max late
let settle_us = tset*1e6
* overshoot: the largest |vd - vfin| from vd's first crossing of vfin 2 us after the ramp on
* (0 when it never crosses)
meas tran vstart find vd at=3u
let side = 2*(vstart gt vfin) - 1
let past = (time gt 3u) * ((vd - vfin)*side lt 0)
let tx = vecmin(time*past + 1*(1 - past))
let exc = abs(vd - vfin) * (time ge tx)
let overshoot_mv = vecmax(exc)*1000
meas tran ref1 find v(xafe.ref) at=300u
meas tran out1 find v(xafe.tia_out) at=300u
let resid_mv = (ref1 - out1)*1000
let drift_mv = (vfin - v250)*1000
meas tran uns1 find v(xafe.uns) at=300u
meas tran vdd1 find v(vdd) at=300u
let uns_end = uns1/vdd1
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "resid_mv = $&resid_mv"
echo "drift_mv = $&drift_mv"
echo "uns_end = $&uns_end"
alterparam code = 32
alterparam tr = 2u
reset
tran 20n 800u 0 100n uic
let vd = v(outp) - v(outn)
meas tran vfin32 find vd at=800u
meas tran v250b find vd at=750u
let late = time * (abs(vd - vfin32) gt 0.002)
meas tran tset32 max late
let settle32_us = tset32*1e6
meas tran ref2 find v(xafe.ref) at=800u
meas tran out2 find v(xafe.tia_out) at=800u
let resid32_mv = (ref2 - out2)*1000
let drift32_mv = (vfin32 - v250b)*1000
echo "settle32_us = $&settle32_us"
echo "resid32_mv = $&resid32_mv"
echo "drift32_mv = $&drift32_mv"
.endc
.end
