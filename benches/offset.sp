ormtia output offset, untrimmed
* Code 63, dark, DC_EN = 0: the mean-current loop is off, so the tia's trip-point mismatch
* against its replica stays in; the VGA offset loop runs, and the operating point holds it
* settled. OUTP - OUTN at the end of a 300 ns transient; signoff runs it over mismatch samples.
.param code=63 test_en=0 dc_en=0
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0

.control
tran 1n 300n
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=250n to=300n
let vos_mv = 1e3 * vos
echo "vos_mv = $&vos_mv"
.endc
.end
