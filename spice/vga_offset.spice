* vga_offset: slow loop that nulls the VGA's differential output offset
* SENP SENN in: stage 2's outputs, sensed through 1 Mohm; CORP CORN out: current sourced into
* stage 1's outputs (40 uA into CORN, 0 to ~120 uA into CORP); IB: 10 uA in; ~0.1 mA from VDD
* Unity gain ~1 kHz at code 32, 6-10 kHz at code 63 over corners; at code 0 the loop gain is
* ~1 and the correction clamps for large offsets, where the VGA's gain of 0.1 makes them small.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt vga_offset VDD VSS SENP SENN CORP CORN IB

* BIAS
* IB diode: 10 uA, L 4 for matching
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* Sense tail: four 0.5/16 in series, ~78 nA; a 0.42/20 device fails its operating point at ss_cold
XMT1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT2 T2 IB T1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT3 T3 IB T2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT4 TAIL IB T3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SENSE INTEGRATOR
* Input resistors: ~1 Mohm, so stage 2's outputs see ~56 kohm of distributed RC at 500 MHz,
* not the pair's gates, and the data is filtered (corner ~1 MHz) before the pair
XRP SENP GP VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XRN SENN GN VSS sky130_fd_pr__res_high_po W=0.35 L=1000
* Pair: weak inversion at ~39 nA a side, Gm ~1 uS; L 8 for the OTA's DC gain (~100)
XMSP D1 GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN VI GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror: diode on the SENP side, so VI rises when SENP > SENN; L 16 for output resistance
* (at L 8 the OTA's own offset split stage 2's loads by ~1.3 % at code 63)
XMPD D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO VI D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Integrating cap: lvt PMOS, VI to VDD; VI rests near VR (Vsg 0.63-0.70 V over the codes, 0.82-0.87 V
* at ss_cold), just past threshold: 9.9-11.3 pF at tt, 9.0-11.3 pF over the corners (17 pF only
* when fully inverted); VI follows VDD as VR does, so supply ripple stays common mode
XCI VDD VI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=20 nf=4 ad=18.1 as=18.1 pd=126 ps=126

* CORRECTION
* Reference: 40 uA into the PMOS diode sets VR, the gate of the CORN source
XMN4 PR IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMRD PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
* Sources: lvt 32/1, gm ~0.36 mS at 40 uA; VR ~VDD - 0.68 V keeps VI clear of the sense
* tail (>= 0.36 V of room at every corner)
XMCP CORP VI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMCN CORN PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
.ends vga_offset
