ormtia model fit: tia and tia_ref
* The tia_ac circuit (photodiode 0.5 pF and 50 ohm with 0.1 pF of pad, 35 fF on OUT and REF, dark)
* with what hangs on IPD in the chain: dcoc (DC_EN = 1) and testgen (TEST_EN = 0), and the wire loads.
* Writes the dark operating point and the response of OUT - REF to 1 A of photocurrent (stage 1
* takes REF - OUT: REF moves a little at 1 MHz through the mean-current loop).
.include @HEADER@
.include @NETLIST@

VDDT vddt 0 {vdd}
VDDR vddr 0 {vdd}

* PHOTODIODE
IPH 0 pdn dc 0 ac 1
CPD pdn 0 0.5p
RPD pdn ipd 50
CPAD ipd 0 0.1p

XTIA vddt 0 ipd out vb vc vn tia
XREF vddr 0 vb vc vn ref tia_ref
CLO out 0 35f
CLR ref 0 35f
CWI ipd 0 10f
CWO out 0 8f
CWR ref 0 8f

* BLOCKS ON IPD
VDD vdd 0 {vdd}
IREF iref 0 10u
XB vdd 0 iref ib_dac ib_gc ib_vga1 ib_vga2 ib_buf ib_test ib_dcoc ib_voc bias
VNC nc 0 0.7
RNC1 ib_dac nc 1
RNC2 ib_gc nc 1
RNC3 ib_vga1 nc 1
RNC4 ib_vga2 nc 1
RNC5 ib_buf nc 1
RNC6 ib_voc nc 1
VEN en 0 {vdd}
VTEST test 0 0
XDCOC vdd 0 ref out en ipd ib_dcoc 0 dcoc
XTEST vdd 0 test ipd ib_test testgen

.control
op
let vout = v(out)
let vref = v(ref)
echo "$&vout $&vref" > tia_op.txt
ac dec 40 1e6 2e10
let zr = real(v(out) - v(ref))
let zi = imag(v(out) - v(ref))
wrdata tia_ac.txt zr zi
.endc
.end
