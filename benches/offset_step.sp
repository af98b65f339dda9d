ormtia output offset after code and light steps
* Dark, DC_EN = 1, each record settled from the operating point. Seven records of 30.2 us, one
* parse (alter of the sources): code 0 to 63, 63 to 0 and 20 to 50 at 10 us (all six bits together
* through the chain's 1 kohm inputs, 100 ps edges); then at 10 us (1 ns edges) 50 uA of light
* arriving at code 63, the same 50 uA leaving (settled at 50 uA), 10 uA arriving at code 63 (8.6 mV
* at the tia, inside vga_offset's window) and 250 uA arriving at code 28 (the AGC's code for the
* largest light). Figures: OUTP - OUTN averaged over 200 ns centred 2 us after each code step and
* 5 us after each light step (offset_2us_mv_*, offset_5us_mv_light*), and 20 us after each step
* (offset_20us_mv_*); offset_0_mv_* is the same mean just before the step (the settled state).
.param test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc

* CODE BITS: 0/1 sources scaled to VDD; record 1, code 0 to 63 at 10 us; the others by alter
Vb0 b0 0 pwl(0 0 10u 0 10.0001u 1)
Vb1 b1 0 pwl(0 0 10u 0 10.0001u 1)
Vb2 b2 0 pwl(0 0 10u 0 10.0001u 1)
Vb3 b3 0 pwl(0 0 10u 0 10.0001u 1)
Vb4 b4 0 pwl(0 0 10u 0 10.0001u 1)
Vb5 b5 0 pwl(0 0 10u 0 10.0001u 1)
Ec0 c0d 0 b0 0 {vdd}
Ec1 c1d 0 b1 0 {vdd}
Ec2 c2d 0 b2 0 {vdd}
Ec3 c3d 0 b3 0 {vdd}
Ec4 c4d 0 b4 0 {vdd}
Ec5 c5d 0 b5 0 {vdd}
Vten tend 0 0
Vden dend 0 {vdd}
* LIGHT: dark in the code records
Ipd 0 pd pwl(0 0 10u 0 10.001u 0)

.control
* the sparse solver: with KLU this deck ran several times slower at tt (2026-12-24)
option sparse
save v(outp) v(outn)
* code 0 to 63
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0a avg vd from=9.8u to=9.99u
meas tran m2a avg vd from=11.9u to=12.1u
meas tran m20a avg vd from=29.9u to=30.1u
let o0 = 1000*m0a
let o2 = 1000*m2a
let o20 = 1000*m20a
set r1a = "$&o0"
set r1b = "$&o2"
set r1c = "$&o20"
* code 63 to 0
alter @vb0[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb1[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb2[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb3[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb4[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb5[pwl] = [ 0 1 10u 1 10.0001u 0 ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0b avg vd from=9.8u to=9.99u
meas tran m2b avg vd from=11.9u to=12.1u
meas tran m20b avg vd from=29.9u to=30.1u
let o0 = 1000*m0b
let o2 = 1000*m2b
let o20 = 1000*m20b
set r2a = "$&o0"
set r2b = "$&o2"
set r2c = "$&o20"
* code 20 (010100) to 50 (110010)
alter @vb0[pwl] = [ 0 0 10u 0 10.0001u 0 ]
alter @vb1[pwl] = [ 0 0 10u 0 10.0001u 1 ]
alter @vb2[pwl] = [ 0 1 10u 1 10.0001u 0 ]
alter @vb3[pwl] = [ 0 0 10u 0 10.0001u 0 ]
alter @vb4[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb5[pwl] = [ 0 0 10u 0 10.0001u 1 ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0c avg vd from=9.8u to=9.99u
meas tran m2c avg vd from=11.9u to=12.1u
meas tran m20c avg vd from=29.9u to=30.1u
let o0 = 1000*m0c
let o2 = 1000*m2c
let o20 = 1000*m20c
set r3a = "$&o0"
set r3b = "$&o2"
set r3c = "$&o20"
* 50 uA of light at code 63
alter @vb0[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb1[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb2[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb3[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb4[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb5[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @ipd[pwl] = [ 0 0 10u 0 10.001u 50u ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0d avg vd from=9.8u to=9.99u
meas tran m5d avg vd from=14.9u to=15.1u
meas tran m20d avg vd from=29.9u to=30.1u
let o0 = 1000*m0d
let o5 = 1000*m5d
let o20 = 1000*m20d
set r4a = "$&o0"
set r4b = "$&o5"
set r4c = "$&o20"
* 50 uA of light leaving at code 63 (settled at 50 uA)
alter @ipd[pwl] = [ 0 50u 10u 50u 10.001u 0 ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0e avg vd from=9.8u to=9.99u
meas tran m5e avg vd from=14.9u to=15.1u
meas tran m20e avg vd from=29.9u to=30.1u
let o0e = 1000*m0e
let o5e = 1000*m5e
let o20e = 1000*m20e
set rea = "$&o0e"
set reb = "$&o5e"
set rec = "$&o20e"
* 10 uA of light arriving at code 63: 8.6 mV at the tia, inside the window
alter @ipd[pwl] = [ 0 0 10u 0 10.001u 10u ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0f avg vd from=9.8u to=9.99u
meas tran m5f avg vd from=14.9u to=15.1u
meas tran m20f avg vd from=29.9u to=30.1u
let o0f = 1000*m0f
let o5f = 1000*m5f
let o20f = 1000*m20f
set rfa = "$&o0f"
set rfb = "$&o5f"
set rfc = "$&o20f"
* 250 uA of light arriving at code 28, the AGC code for the largest light
alter @vb0[pwl] = [ 0 0 10u 0 10.0001u 0 ]
alter @vb1[pwl] = [ 0 0 10u 0 10.0001u 0 ]
alter @vb2[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb3[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb4[pwl] = [ 0 1 10u 1 10.0001u 1 ]
alter @vb5[pwl] = [ 0 0 10u 0 10.0001u 0 ]
alter @ipd[pwl] = [ 0 0 10u 0 10.001u 250u ]
tran 10n 30.2u 0 50n
let vd = v(outp) - v(outn)
meas tran m0g avg vd from=9.8u to=9.99u
meas tran m5g avg vd from=14.9u to=15.1u
meas tran m20g avg vd from=29.9u to=30.1u
let o0g = 1000*m0g
let o5g = 1000*m5g
let o20g = 1000*m20g
set rga = "$&o0g"
set rgb = "$&o5g"
set rgc = "$&o20g"
echo "offset_0_mv_0to63 = $r1a"
echo "offset_2us_mv_0to63 = $r1b"
echo "offset_20us_mv_0to63 = $r1c"
echo "offset_0_mv_63to0 = $r2a"
echo "offset_2us_mv_63to0 = $r2b"
echo "offset_20us_mv_63to0 = $r2c"
echo "offset_0_mv_20to50 = $r3a"
echo "offset_2us_mv_20to50 = $r3b"
echo "offset_20us_mv_20to50 = $r3c"
echo "offset_0_mv_light = $r4a"
echo "offset_5us_mv_light = $r4b"
echo "offset_20us_mv_light = $r4c"
echo "offset_0_mv_light_off = $rea"
echo "offset_5us_mv_light_off = $reb"
echo "offset_20us_mv_light_off = $rec"
echo "offset_0_mv_light_10u = $rfa"
echo "offset_5us_mv_light_10u = $rfb"
echo "offset_20us_mv_light_10u = $rfc"
echo "offset_0_mv_light_250u = $rga"
echo "offset_5us_mv_light_250u = $rgb"
echo "offset_20us_mv_light_250u = $rgc"
.endc
.end
