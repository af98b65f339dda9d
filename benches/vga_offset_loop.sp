vga_offset loop: response to a step of input offset
* stage 1 -> stage 2 -> outbuf (200 fF loads) with vga_offset from stage 2's outputs to
* stage 1's outputs (its aux tail on stage 1's IC2, its hold on stage 1's inputs, CODE5 as the
* chain drives it); IC1/IC2 from the gain law at codes 32, 48 (the AGC's) and 63; IB 10 uA into
* each block. A 1 mV differential step (10 ns edge) on stage 1's input at 20 us:
* stage 2's output jumps by the VGA's gain and the loop pulls it back.
* figures per code: fu_khz_codeN (1/(2 pi tau), tau from the 63 % point of the decay),
* residual_pct_codeN (stage 2's output error left at 1.9 ms in % of its jump: near 0 for a
* live loop, 100 for a dead one), overshoot_pct_codeN (the swing past the old level), and
* vi_room_mv_codeN (the integrator's output above the sense pair's sources at rest)
.include ../spice/vga_stage.spice
.include ../spice/outbuf.spice
.include ../spice/vga_offset.spice
.param code = 63
.param ictrl = {(code - 31.5)*1u}
.param ic1v = {22u - ictrl + ictrl*ictrl/80u}
.param ic2v = {22u + ictrl + ictrl*ictrl/80u}
VDD vdd 0 {vdd}
VREF inp 0 1.1
VIN inn 0 pwl(0 1.1 20u 1.1 20.01u 1.099)
I11 vdd ic1a {ic1v}
I21 vdd ic2a {ic2v}
I12 vdd ic1b {ic1v}
I22 vdd ic2b {ic2v}
IB1 vdd ib1 10u
IB2 vdd ib2 10u
IB3 vdd ib3 10u
IB4 vdd ib4 10u
XS1 vdd 0 inp inn o1p o1n ic1a ic2a ib1 vga_stage
XS2 vdd 0 o1p o1n o2p o2n ic1b ic2b ib2 vga_stage
XB vdd 0 o2p o2n bp bn ib3 outbuf
XO vdd 0 o2p o2n o1p o1n ic2a inp inn c5 den ib4 uns vga_offset
* CODE5 and DC_EN as the chain drives them: CODE5 at VDD at code >= 32, DC_EN at VDD,
* through 1 kohm
VC5 c5d 0 {vdd*floor(code/32)}
RC5 c5d c5 1k
RDE vdd den 1k
CLP bp 0 200f
CLN bn 0 200f
.control
foreach c 32 48 63
  alterparam code = $c
  reset
  save o1p o1n o2p o2n xo.vi xo.ta
  tran 50n 2m 0 200n
  let vd = v(o2p) - v(o2n)
  meas tran v0 find vd at=19.9u
  meas tran vpk max vd from=20u to=25u
  meas tran vi0 find v(xo.vi) at=19.9u
  meas tran tl0 find v(xo.ta) at=19.9u
  let jump = vpk - v0
  let target = vpk - 0.632*jump
  meas tran t63 when vd = target fall=1
  let tau = t63 - 20.01u
  let fu = 1/(2*pi*tau)/1000
  meas tran vres find vd at=1.9m
  meas tran vlow min vd from=20u to=1.9m
  let res = 100*(vres - v0)/jump
  let os = 100*(v0 - vlow)/jump
  let jmv = 1000*jump
  let room = 1000*(vi0 - tl0)
  echo "jump_mv_code$c = $&jmv"
  echo "fu_khz_code$c = $&fu"
  echo "residual_pct_code$c = $&res"
  echo "overshoot_pct_code$c = $&os"
  echo "vi_room_mv_code$c = $&room"
end
.endc
.end
