vga_stage common-mode loop step response
* stage 1 alone, inputs at 1.1 V, outputs loaded by stage 2's input (a second stage) and wiring
* a 4 uA step (1 ns edge) into each output at 20 ns moves the common mode; the CMFB pulls it back
* figures per code 0, 32, 63: the peak excursion in mV; overshoot of its return past the
* level it settles to (at 1.19 us) in % of the peak; the error left 1 us after the step in % of the peak (near 0
* for a live loop, 100 for a dead one); the time from the step until the common mode stays
* within 10 % of its peak excursion, in ns
.include ../spice/vga_stage.spice
.param code = 63
.param ictrl = {(code - 31.5)*1u}
.param ic1v = {22u - ictrl + ictrl*ictrl/80u}
.param ic2v = {22u + ictrl + ictrl*ictrl/80u}
VDD vdd 0 {vdd}
VIN in 0 1.1
I11 vdd ic1a {ic1v}
I21 vdd ic2a {ic2v}
I12 vdd ic1b {ic1v}
I22 vdd ic2b {ic2v}
IB1 vdd ib1 10u
IB2 vdd ib2 10u
XS1 vdd 0 in in o1p o1n ic1a ic2a ib1 vga_stage
XS2 vdd 0 o1p o1n o2p o2n ic1b ic2b ib2 vga_stage
ISP 0 o1p pulse(0 4u 20n 1n 1n 1 2)
ISN 0 o1n pulse(0 4u 20n 1n 1n 1 2)
.control
foreach c 0 32 63
  alterparam code = $c
  reset
  tran 0.5n 1200n
  let vc = (v(o1p) + v(o1n))/2
  meas tran v0 find vc at=19n
  meas tran vend find vc at=1190n
  meas tran vmax max vc from=20n to=1190n
  meas tran vres find vc at=1020n
  let pk = vmax - v0
  let half = v0 + 0.5*pk
  meas tran thalf when vc = half fall=1
  meas tran vmin min vc from=$&thalf to=1190n
  let os = 100*(vend - vmin)/pk
  let rs = 100*(vres - v0)/pk
  let band = 0.1*pk
  let hi = v0 + band
  meas tran tlast when vc = hi cross=LAST
  let ts = (tlast - 20n)*1e9
  let pkmv = 1000*pk
  echo "cm_peak_mv_code$c = $&pkmv"
  echo "cm_overshoot_pct_code$c = $&os"
  echo "cm_residual_pct_code$c = $&rs"
  echo "cm_settle_ns_code$c = $&ts"
end
.endc
.end
