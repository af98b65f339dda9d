* tia_ref: replica of the tia at 1/4 width, self-biased (IN tied to OUT), low-passed to REF
* VB, VC, VN in: the tia's filtered biases; REF out: the tia's dark trip point (~1.1 V), ~1 Mohm
* source, corner ~9 kHz; 0.66 mA at tt
* The replica's sources and cascodes hang on the tia's own bias nodes, so no second diode and
* RB add their mismatch to the trip point's; the 1 Mohm and 18 pF keep its noise out of the band.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt tia_ref VDD VSS VB VC VN REF
* Replica NMOS: tia's 48/0.5 at 1/4, same finger width
XMN D MID VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=4 ad=2.18 as=2.18 pd=16.45 ps=16.45
* Replica NMOS cascode: tia's 24/0.15 at 1/4
XMK MID VN D VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
* Replica main source and its cascode: tia's 520/1 and 240/0.5 at 1/4, on the tia's VB and VC
XMA XA VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=130 L=1 nf=13 ad=20.3 as=20.3 pd=144.1 ps=144.1
XMC D VC XA VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03
* Replica clamp: tia's 20/0.35 at 1/4, held off, so its leakage into MID is copied
XMD MID VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Replica output source: tia's 80/3 at 1/4
XMO MID VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Low-pass: 1.0 Mohm at tt (0.82-1.18 Mohm) and 18.4 pF, corner ~9 kHz
XRLP MID REF VSS sky130_fd_pr__res_high_po W=0.35 L=1000
* MOS cap: 2400 um2 of gate at REF (1.05-1.18 V): 18.4 pF at tt, 18.2-18.5 pF over the corners;
* L 20 is the kit's longest bin
XCF VSS REF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=20 nf=4 ad=21.8 as=21.8 pd=151 ps=151
* wire load
CWM MID VSS 5f
.ends tia_ref
