* fingers_block: a case for benches/fingers.py, not a block of ormtia
* A in, B out; IB 10 uA in
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt fingers_block VDD VSS A B IB
* Four fingers
XMN B A VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
* One finger, kept
XMP B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor, two fingers, on a continuation line
XCM VDD B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20
+ nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* Passives, kept
XR A B VSS sky130_fd_pr__res_high_po W=0.35 L=10
XC B VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
C1 B VSS 5f
.ends fingers_block
