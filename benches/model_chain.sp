ormtia model check: the chain at every code
* The gain-law bench's conditions (benches/chain.inc): dark, DC_EN = 1, TEST_EN = 0, 1 A of
* photocurrent; transimpedance at 1 MHz for every code, then the response at codes 32 and 63.
* @TOP@ holds ormtia_afe: the transistors or the Verilog-A model.
.include @HEADER@
.include @TOP@
.include @ROOT@/benches/chain.inc
Ipd 0 pd dc 0 ac 1

* CODE, from node x (volts = code)
VX x 0 0
BC0 c0d 0 V = {vdd}*(floor(V(x) + 1e-3) - 2*floor(V(x)/2 + 1e-3))
BC1 c1d 0 V = {vdd}*(floor(V(x)/2 + 1e-3) - 2*floor(V(x)/4 + 1e-3))
BC2 c2d 0 V = {vdd}*(floor(V(x)/4 + 1e-3) - 2*floor(V(x)/8 + 1e-3))
BC3 c3d 0 V = {vdd}*(floor(V(x)/8 + 1e-3) - 2*floor(V(x)/16 + 1e-3))
BC4 c4d 0 V = {vdd}*(floor(V(x)/16 + 1e-3) - 2*floor(V(x)/32 + 1e-3))
BC5 c5d 0 V = {vdd}*(floor(V(x)/32 + 1e-3) - 2*floor(V(x)/64 + 1e-3))
Vten tend 0 0
Vden dend 0 {vdd}

.control
* each code's operating point goes to gmin stepping after plain Newton fails: go at once
option noopiter
@OSDI@
shell rm -f chain_ac.txt
let code = 0
while code < 64
  alter vx dc = $&code
  ac lin 1 1e6 1e6
  let zt_db = db(mag(v(outp) - v(outn)))
  echo "$&code $&zt_db" >> chain_ac.txt
  destroy all
  let code = code + 1
end

foreach c 32 63
  alter vx dc = $c
  ac dec 40 1e6 1e10
  let zt = mag(v(outp) - v(outn))
  wrdata chain_sweep_{$c}.txt zt
  destroy all
end
.endc
.end
