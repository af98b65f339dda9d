ormtia supply current
* Average supply current over a transient, dark, DC_EN = 1, at code 0 and at
* code 63; the larger is the figure. Code 63 by alter of the code sources.
.param code=0 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0

.control
tran 1n 200n
meas tran idd0 avg i(VDD) from=100n to=200n
let idd_code0_ma = -1e3 * idd0
set i0 = "$&idd_code0_ma"
let vs = mean(v(vdd))
set vsup = "$&vs"
alter vc0 dc = $vsup
alter vc1 dc = $vsup
alter vc2 dc = $vsup
alter vc3 dc = $vsup
alter vc4 dc = $vsup
alter vc5 dc = $vsup
tran 1n 200n
meas tran idd63 avg i(VDD) from=100n to=200n
let idd_code63_ma = -1e3 * idd63
echo "idd_code0_ma = $i0"
echo "idd_code63_ma = $&idd_code63_ma"
if idd_code63_ma > $i0
  echo "idd_ma = $&idd_code63_ma"
else
  echo "idd_ma = $i0"
end
.endc
.end
