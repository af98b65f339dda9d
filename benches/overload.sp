ormtia overload recovery at maximum gain
* Code 63, dark, DC_EN = 1, settled from the op. 1 mA into IPD from 1 us to 1.1 us (1 ns edges).
* recovery_ns: from the pulse's end until OUTP - OUTN stays within 10 mV (5 % of the AGC's 200 mV
* target swing) of its mean over 0.5-0.99 us. err_2u_mv, err_5u_mv: OUTP - OUTN less that mean at
* 2 us and 5 us (the error the mean-current loop is left to remove). dvc_mv: the change of the
* loop's integrator voltage from before the pulse to 1 us after it. resid_mv: REF - tia OUT before
* the pulse, the loop's settled input offset (a live loop holds it near 0).
.param code=63 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0 pwl(0 0 1u 0 1.001u 1m 1.1u 1m 1.101u 0)

.control
option sparse
save v(outp) v(outn) v(xafe.tia_out) v(xafe.ref) v(xafe.xdcoc.vc)
tran 0.2n 6u 0 2n
let vd = v(outp) - v(outn)
meas tran v0 avg vd from=0.5u to=0.99u
let dv = abs(vd - v0)
meas tran tlast when dv=0.01 fall=last
let recovery_ns = (tlast - 1.101u)*1e9
meas tran vd2 find vd at=2u
meas tran vd5 find vd at=5u
let err_2u_mv = (vd2 - v0)*1000
let err_5u_mv = (vd5 - v0)*1000
meas tran vc0 find v(xafe.xdcoc.vc) at=0.99u
meas tran vc1 find v(xafe.xdcoc.vc) at=2.1u
let dvc_mv = (vc1 - vc0)*1000
meas tran ref0 find v(xafe.ref) at=0.99u
meas tran out0 find v(xafe.tia_out) at=0.99u
let resid_mv = (ref0 - out0)*1000
echo "recovery_ns = $&recovery_ns"
echo "err_2u_mv = $&err_2u_mv"
echo "err_5u_mv = $&err_5u_mv"
echo "dvc_mv = $&dvc_mv"
echo "resid_mv = $&resid_mv"
.endc
.end
