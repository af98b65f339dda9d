ormtia model fit: dac, gain_ctrl, both vga_stage instances, outbuf
* The chain from the bias block to the buffer, without the TIA: the DAC drives the gain core,
* whose copies feed the two stages; vga_offset and the wire loads as in ormtia_afe; 200 fF on
* each output. Stage 1 is driven on INN through 100 ohm, INP held, both at the TIA's trip point.
* Codes come from node x (volts = code), so a DC sweep of VX walks all 64 codes.
.include @HEADER@
.include @NETLIST@
.param vcm = @VCM@

VDD vdd 0 {vdd}
IREF iref 0 10u
XB vdd 0 iref ib_dac ib_gc ib_vga1 ib_vga2 ib_buf ib_test ib_dcoc ib_voc bias
VNC nc 0 0.7
RNC1 ib_test nc 1
RNC2 ib_dcoc nc 1

* CODE
VX x 0 0
BC0 c0 0 V = {vdd}*(floor(V(x) + 1e-3) - 2*floor(V(x)/2 + 1e-3))
BC1 c1 0 V = {vdd}*(floor(V(x)/2 + 1e-3) - 2*floor(V(x)/4 + 1e-3))
BC2 c2 0 V = {vdd}*(floor(V(x)/4 + 1e-3) - 2*floor(V(x)/8 + 1e-3))
BC3 c3 0 V = {vdd}*(floor(V(x)/8 + 1e-3) - 2*floor(V(x)/16 + 1e-3))
BC4 c4 0 V = {vdd}*(floor(V(x)/16 + 1e-3) - 2*floor(V(x)/32 + 1e-3))
BC5 c5 0 V = {vdd}*(floor(V(x)/32 + 1e-3) - 2*floor(V(x)/64 + 1e-3))

* GAIN CONTROL, currents sensed on their way out
XD vdd 0 c0 c1 c2 c3 c4 c5 ictrl_dac ib_dac dac
VICT ictrl_dac ictrl 0
XG vdd 0 ictrl g1a g2a g1b g2b ib_gc gain_ctrl
V1A g1a ic1a 0
V2A g2a ic2a 0
V1B g1b ic1b 0
V2B g2b ic2b 0

* SIGNAL PATH
VREF inp 0 {vcm}
VIN vin 0 dc {vcm} ac 1
RS vin inn 100
XS1 vdd 0 inp inn o1p o1n ic1a ic2a ib_vga1 vga_stage
XS2 vdd 0 o1p o1n o2p o2n ic1b ic2b ib_vga2 vga_stage
XBUF vdd 0 o2p o2n bp bn ib_buf outbuf
XO vdd 0 o2p o2n o1p o1n ic2a inp inn c5 vdd ib_voc uns vga_offset
CW1P o1p 0 5f
CW1N o1n 0 5f
CW2P o2p 0 5f
CW2N o2n 0 5f
CLP bp 0 200f
CLN bn 0 200f

.control
* each code's operating point goes to gmin stepping after plain Newton fails: go at once
option noopiter
* CURRENTS AND COMMON MODES AT EVERY CODE
dc vx 0 63 1
let ict = i(vict)
let i1a = i(v1a)
let i2a = i(v2a)
let i1b = i(v1b)
let i2b = i(v2b)
let cm1 = (v(o1p) + v(o1n))/2
let cm2 = (v(o2p) + v(o2n))/2
let cmb = (v(bp) + v(bn))/2
wrdata blocks_dc.txt ict i1a i2a i1b i2b cm1 cm2 cmb
destroy all

* GAINS AT 1 MHZ AT EVERY CODE
shell rm -f blocks_ac.txt
let code = 0
while code < 64
  alter vx dc = $&code
  ac lin 1 1e6 1e6
  let a1 = mag((v(o1p) - v(o1n))/(v(inp) - v(inn)))
  let a2 = mag((v(o2p) - v(o2n))/(v(o1p) - v(o1n)))
  let ab = mag((v(bp) - v(bn))/(v(o2p) - v(o2n)))
  echo "$&code $&a1 $&a2 $&ab" >> blocks_ac.txt
  destroy all
  let code = code + 1
end

* RESPONSES FOR THE POLES
foreach c 0 32 63
  alter vx dc = $c
  ac dec 40 1e6 2e10
  let a1 = mag((v(o1p) - v(o1n))/(v(inp) - v(inn)))
  let a2 = mag((v(o2p) - v(o2n))/(v(o1p) - v(o1n)))
  let ab = mag((v(bp) - v(bn))/(v(o2p) - v(o2n)))
  wrdata blocks_sweep_{$c}.txt a1 a2 ab
  destroy all
end
.endc
.end
