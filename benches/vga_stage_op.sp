vga_stage operating point: tail headroom, load current and PMOS source budget
* tia and tia_ref (dark) -> stage 1 -> stage 2 -> outbuf with 200 fF loads, vga_offset around the
* stages: each input sits where the chain puts it at this corner
* IC1/IC2 from the gain law: Ictrl = (code - 31.5) IREF/10, IC1,2 = 22u -/+ Ictrl + Ictrl^2/80u
* IB 10 uA into each block; each block fed from its own supply source to read its current
* figures: tail Vds - Vdsat in mV at codes 0, 32, 63 (both stages), the same of the CMFB tail
* (XMB1, worst stage), and the follower tail's Vds; each load's current
* against 10 (IC1 + 4 uA) in % (worst of the four loads) at codes 0, 6, 12 and 58-63; the
* mean of each stage's two loads against the same (load_cm_err, worst stage), which the
* CMFB sets and an offset does not move; the PMOS source current at code 0 in % of its
* load's current
* Currents and Vdsat come from twins of the stage's devices held at the same terminal
* voltages (the extracted netlist renumbers the stage's own devices), drawn finger by finger
.include ../spice/vga_stage.spice
.include ../spice/outbuf.spice
.include ../spice/vga_offset.spice
.include ../spice/tia.spice
.include ../spice/tia_ref.spice
.include twins.inc
.param code = 63
.param ictrl = {(code - 31.5)*1u}
.param ic1v = {22u - ictrl + ictrl*ictrl/80u}
.param ic2v = {22u + ictrl + ictrl*ictrl/80u}
VDD vdd 0 {vdd}
VD1 vdd vd1 0
VD2 vdd vd2 0
VD3 vdd vd3 0
VDT vdd vdt 0
XTIA vdt 0 tin inn tvb tvc tvn tia
XREF vdt 0 tvb tvc tvn inp tia_ref
CPD tin 0 0.6p
I11 vdd ic1a {ic1v}
I21 vdd ic2a {ic2v}
I12 vdd ic1b {ic1v}
I22 vdd ic2b {ic2v}
IB1 vdd ib1 10u
IB2 vdd ib2 10u
IB3 vdd ib3 10u
IB4 vdd ib4 10u
XS1 vd1 0 inp inn o1p o1n ic1a ic2a ib1 vga_stage
XS2 vd2 0 o1p o1n o2p o2n ic1b ic2b ib2 vga_stage
XB vd3 0 o2p o2n bp bn ib3 outbuf
XO vdd 0 o2p o2n o1p o1n ic2a in in c5 den ib4 uns vga_offset
* CODE5 and DC_EN as the chain drives them: CODE5 at VDD at code >= 32, DC_EN at VDD,
* through 1 kohm
VC5 c5d 0 {vdd*floor(code/32)}
RC5 c5d c5 1k
RDE vdd den 1k
CLP bp 0 200f
CLN bn 0 200f

* LOAD TWINS, gate and drain at VDD, source and body at the output
EL1P l1p 0 o1p 0 1
EL1N l1n 0 o1n 0 1
EL2P l2p 0 o2p 0 1
EL2N l2n 0 o2n 0 1
VL1P vdd t1p 0
VL1N vdd t1n 0
VL2P vdd t2p 0
VL2N vdd t2n 0
XTL1P t1p l1p load_twin
XTL1N t1n l1n load_twin
XTL2P t2p l2p load_twin
XTL2N t2n l2n load_twin

* PMOS SOURCE TWIN, stage 1 OUTP side
EPG pg 0 xs1.vg 0 1
EPD pdr 0 o1p 0 1
VPS vdd ps 0
XTP pdr pg ps pmos_source_twin

* TAIL FINGER TWINS, for Vdsat (one 5/0.5 finger of the tail, at its Vgs and Vds)
ET1G g1 0 ic2a 0 1
ET1D d1 0 xs1.tail 0 1
ET2G g2 0 ic2b 0 1
ET2D d2 0 xs2.tail 0 1
XTT1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTT2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CMFB TAIL TWINS, for Vdsat (one 2/1 finger of XMB1, at its Vgs and Vds)
EB1D b1d 0 xs1.ct 0 1
EB2D b2d 0 xs2.ct 0 1
XTB1 b1d ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2 b2d ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* plain Newton fails at nearly every one of these operating points before gmin stepping
* converges: go straight to gmin stepping
option noopiter
foreach c 0 32 63
  alterparam code = $c
  reset
  op
  let h1 = 1000*(v(xs1.tail) - @m.xtt1.msky130_fd_pr__nfet_01v8[vdsat])
  let h2 = 1000*(v(xs2.tail) - @m.xtt2.msky130_fd_pr__nfet_01v8[vdsat])
  let id1 = 1000*i(VD1)
  let id2 = 1000*i(VD2)
  let b1 = 1000*(v(xs1.ct) - @m.xtb1.msky130_fd_pr__nfet_01v8[vdsat])
  let b2 = 1000*(v(xs2.ct) - @m.xtb2.msky130_fd_pr__nfet_01v8[vdsat])
  let bw = b1
  if b2 < b1
    let bw = b2
  end
  let fv = 1000*v(bp)
  echo "tail1_margin_mv_code$c = $&h1"
  echo "cmfb_tail_margin_mv_code$c = $&bw"
  echo "follower_tail_vds_mv_code$c = $&fv"
  echo "stage1_in_cm_v_code$c = $&v(inp)"
  echo "tail2_margin_mv_code$c = $&h2"
  echo "out1_cm_v_code$c = $&v(o1p)"
  echo "out2_cm_v_code$c = $&v(o2p)"
  echo "idd1_ma_code$c = $&id1"
  echo "idd2_ma_code$c = $&id2"
end

set worst = 0
foreach c 0 6 12 58 59 60 61 62 63
  alterparam code = $c
  reset
  op
  let ideal = 10*(@I11[current] + 4u)
  let e1 = 100*(i(VL1P)/ideal - 1)
  let e2 = 100*(i(VL1N)/ideal - 1)
  let e3 = 100*(i(VL2P)/ideal - 1)
  let e4 = 100*(i(VL2N)/ideal - 1)
  let ew = e1
  if abs(e2) > abs(ew)
    let ew = e2
  end
  if abs(e3) > abs(ew)
    let ew = e3
  end
  if abs(e4) > abs(ew)
    let ew = e4
  end
  echo "load_err_pct_code$c = $&ew"
  let m1 = 100*((i(VL1P) + i(VL1N))/(2*ideal) - 1)
  let m2 = 100*((i(VL2P) + i(VL2N))/(2*ideal) - 1)
  let mw = m1
  if abs(m2) > abs(mw)
    let mw = m2
  end
  echo "load_cm_err_pct_code$c = $&mw"
  let wprev = $worst
  if abs(ew) > abs(wprev)
    set worst = "$&ew"
  end
  if $c = 0
    let pmos = 100*i(VPS)/i(VL1P)
    echo "pmos_pct_code0 = $&pmos"
  end
end
echo "load_err_pct_worst = $worst"
.endc
.end
