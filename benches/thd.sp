ormtia distortion at minimum gain
* Code 0, DC_EN = 1: 50 uA + 50 uA sin(2 pi 50 MHz t) into IPD. The operating
* point holds the 50 uA mean, so the offset loop starts settled. Harmonics 2-5
* of OUTP - OUTN over whole periods after 200 ns (measure.py thd).
.param code=0 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd sin(50u 50u 50meg 0 0 0)

.control
option reltol=1e-5
tran 100p 400n 0 100p
let vdiff = v(outp) - v(outn)
wrdata thd.txt vdiff
let vmean = mean(vdiff)
let offset_mv = 1e3 * vmean
echo "mean_mv = $&offset_mv"
.endc
.end
