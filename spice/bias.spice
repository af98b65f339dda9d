* bias: PMOS cascode mirror tree that copies the chip reference to every block
* IREF: the reference sinks 10 uA from this pin (sits 1.01-1.22 V under VDD)
* IB_*: each sources 10 uA into a block's NMOS diode at 0.45-0.9 V
* 90 uA from VDD (reference branch and eight copies)
.subckt bias VDD VSS IREF IB_DAC IB_GC IB_VGA1 IB_VGA2 IB_BUF IB_TEST IB_DCOC IB_VOC
* junctions: xschem's sky130 finger formula, 0.29 um diffusion

* REFERENCE BRANCH
* Master: W/L 20/4 runs 10 uA at Vov 0.25-0.35 V; L 4 for copy accuracy and matching
XMM xm IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Cascode: W/L 10/1, Vov 0.13-0.19 V keeps the masters' Vsd 0.31-0.38 V, Vdsat + 27 mV at worst
XMC IREF_G IREF xm VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Cascode bias: 25-33 kohm over corners drops 0.25-0.33 V at 10 uA below the masters' gate
XR IREF_G IREF VSS sky130_fd_pr__res_high_po w=0.35 l=28

* COPIES
* Twins of the master pair, one a block: within 0.4 % of IREF at 0.45-0.9 V
XM1 x1 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC1 IB_DAC IREF x1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 x2 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC2 IB_GC IREF x2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3 x3 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC3 IB_VGA1 IREF x3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4 x4 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC4 IB_VGA2 IREF x4 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM5 x5 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC5 IB_BUF IREF x5 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM6 x6 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC6 IB_TEST IREF x6 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7 x7 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC7 IB_DCOC IREF x7 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM8 x8 IREF_G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XC8 IB_VOC IREF x8 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* WIRE LOAD
* IREF_G line: 20 fF at every corner
CW1 IREF_G VSS 20f
* IREF line: 20 fF at every corner
CW2 IREF VSS 20f
.ends
