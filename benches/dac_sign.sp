dac sign into gain_ctrl
* bias from a 10 uA reference; the dac drives gain_ctrl's ICTRL, outputs into nfet_01v8_lvt diodes
* figures: the current out of IOUT into ICTRL in uA at codes 0, 31, 32 and 63 (positive into
* ICTRL); expected negative, negative, positive, positive
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/gain_ctrl.spice

VDD vdd 0 {vdd}
IREF iref 0 10u
XB vdd 0 iref ibdac ibgc nc1 nc2 nc3 nc4 nc5 nc6 bias
VNC nc 0 0.7
RNC1 nc1 nc 1
RNC2 nc2 nc 1
RNC3 nc3 nc 1
RNC4 nc4 nc 1
RNC5 nc5 nc 1
RNC6 nc6 nc 1

VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
XD vdd 0 c0 c1 c2 c3 c4 c5 iout ibdac dac
VICT iout ictrl 0
XG vdd 0 ictrl ic1a ic2a ic1b ic2b ibgc gain_ctrl
XL1A ic1a ic1a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2A ic2a ic2a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1B ic1b ic1b 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2B ic2b ic2b 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
set pl = $curplot
setplot const
let vd = {$pl}.v(vdd)
let i0 = {$pl}.vict#branch*1e6

* code 31: bits 0-4 high
foreach s vc0 vc1 vc2 vc3 vc4
  alter $s dc = $&vd
end
op
set pl = $curplot
setplot const
let i31 = {$pl}.vict#branch*1e6

* code 32: bit 5 only
foreach s vc0 vc1 vc2 vc3 vc4
  alter $s dc = 0
end
alter vc5 dc = $&vd
op
set pl = $curplot
setplot const
let i32 = {$pl}.vict#branch*1e6

* code 63
foreach s vc0 vc1 vc2 vc3 vc4
  alter $s dc = $&vd
end
op
set pl = $curplot
setplot const
let i63 = {$pl}.vict#branch*1e6
let idd = -{$pl}.vdd#branch*1e6

echo "dac_i_code0 = $&i0"
echo "dac_i_code31 = $&i31"
echo "dac_i_code32 = $&i32"
echo "dac_i_code63 = $&i63"
echo "idd_all_code63_ua = $&idd"
.endc
.end
