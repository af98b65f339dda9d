vga_stage small-signal gain, bandwidth and output capacitance
* stage 1 driven on INN (INP at 1.1 V) through 100 ohm, loaded by stage 2 -> outbuf -> 200 fF
* and by vga_offset (its correction sources on stage 1, its sense resistors on stage 2)
* IC1/IC2 from the gain law at codes 0, 32, 63; IB 10 uA into each block
* run 1: gain at 1 MHz (dB) and -3 dB bandwidth (MHz) of stage 1, OUTP - OUTN against INP - INN
* run 2: inputs quiet, 1 A differential AC current into stage 1's outputs: output resistance R,
* its -3 dB frequency f, and C = 1/(2 pi R f) per output in fF
.include ../spice/vga_stage.spice
.include ../spice/outbuf.spice
.include ../spice/vga_offset.spice
.param code = 63
.param ictrl = {(code - 31.5)*1u}
.param ic1v = {22u - ictrl + ictrl*ictrl/80u}
.param ic2v = {22u + ictrl + ictrl*ictrl/80u}
.param sig = 1
VDD vdd 0 {vdd}
VREF inp 0 1.1
VIN vin 0 dc 1.1 ac {sig}
RS vin inn 100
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
IXP 0 o1p dc 0 ac {1-sig}
IXN o1n 0 dc 0 ac {1-sig}
.control
foreach c 0 32 63
  alterparam code = $c
  alterparam sig = 1
  reset
  ac dec 40 100k 20g
  let a = (v(o1p) - v(o1n))/(v(inp) - v(inn))
  let adb = db(a)
  meas ac g1m find adb at=1meg
  let gl = g1m - 3
  meas ac bw when adb = gl fall=1
  let bwm = bw/1e6
  echo "gain_db_code$c = $&g1m"
  echo "bw_mhz_code$c = $&bwm"
  alterparam sig = 0
  reset
  ac dec 40 100k 20g
  let z = (v(o1p) - v(o1n))/2
  let zm = mag(z)
  meas ac r1m find zm at=1meg
  let zl = r1m/sqrt(2)
  meas ac fz when zm = zl fall=1
  let cf = 1e15/(2*pi*r1m*fz)
  echo "rout_ohm_code$c = $&r1m"
  echo "cout_ff_code$c = $&cf"
end
.endc
.end
