* testgen: switched 20 uA test current into the photodiode node
* TEST_EN in (0/VDD); IOUT out, 20 uA into IPD (0.9-1.2 V) when TEST_EN = 1, else dumped to VSS
* IB: 10 uA sourced in by the bias block; ~30 uA from VDD
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt testgen VDD VSS TEST_EN IOUT IB
* TEST_EN BUFFER
* Minimum inverters: ENB and EN each gate one 2/0.35 switch
XI1P ENB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N ENB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P EN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MIRRORS
* IB diode and copy: 10 uA; L 4 for ro and matching
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMN1 PD IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* PMOS diode: 10 uA; lvt, W/L 4 at Vov 0.27-0.37 V; L 8 for CLM and matching
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
* Source: two units of the diode, 20 uA, -1.3 to +0.9 % over corners; with IOUT at 1.2 V
* Vsd >= 0.42 V against Vdsat <= 0.30 V
XMPO1 S PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMPO2 S PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* STEERING
* To IOUT when TEST_EN = 1: triode, 53-157 mV drop at 20 uA (IOUT 1.2 to 0.9 V)
XSON IOUT ENB S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* To the dump when TEST_EN = 0: XSON's twin, saturated at 20 uA
XSOFF VSS EN S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* S node: 2 fF at every corner
CWS S VSS 2f
.ends testgen
