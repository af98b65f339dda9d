* tia_ref: replica of the tia at 1/4 width, self-biased (IN tied to OUT), low-passed to REF
* VB, VC, VN in: the tia's filtered biases; REF out: the tia's dark trip point (~1.1 V), ~1 Mohm
* source, corner ~9 kHz; ~0.5 mA at tt
* The replica's sources and cascodes hang on the tia's own bias nodes, so no second diode and
* RB add their mismatch to the trip point's; the 1 Mohm and 18 pF keep its noise out of the band.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt tia_ref VDD VSS VB VC VN REF
* Replica NMOS: tia's 36/0.5 at 1/4, same finger width
XMN D MID VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.5 nf=4 ad=1.63 as=1.63 pd=12.7 ps=12.7
* Replica NMOS cascode: tia's 10/0.15 at 1/4
XMK MID VN D VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Replica main source and its cascode: tia's 400/1 and 200/0.5 at 1/4, on the tia's VB and VC
XMA XA VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=10 ad=15.95 as=15.95 pd=113 ps=113
XMC D VC XA VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* Replica clamp: tia's 20/0.35 at 1/4, gate on MID as the tia's on IN, so its leakage is copied
XMD MID MID D VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Replica output source: tia's 60/3 at 1/4
XMO MID VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Low-pass: ~1.0 Mohm and 18.4 pF, corner ~9 kHz
XRLP MID REF VSS sky130_fd_pr__res_high_po W=0.35 L=1000
* MOS cap: 2400 um2 of gate at REF (1.05-1.18 V): 18.4 pF at tt, 18.2-18.5 pF over the corners;
* L 20 is the kit's longest bin
XCF VSS REF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=20 nf=4 ad=21.8 as=21.8 pd=151 ps=151
* wire load
CWM MID VSS 5f
.ends tia_ref
