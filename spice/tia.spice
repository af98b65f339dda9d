* tia: shunt-feedback TIA, photocurrent into IN gives OUT falling (Z ~ 58 dBohm)
* IN (photodiode anode, ~1.1 V) in, OUT (dark trip point 1.06-1.19 V over corners) out; ~2.3 mA at tt
* VB, VC, VN out: the filtered biases of the sources, the cascode and the NMOS cascode, for
* tia_ref's copies of them (gates, no load)
* NMOS gain device under an NMOS cascode. Its current comes as a cascoded PMOS source into the
* cascode node (D, ~0.6 V, where it has room) and a small PMOS source into OUT; no PMOS gate
* sits on IN, so OUT follows VDD only through the sources' output conductance (review S1).
* The sources are set by a resistor, so the trip point follows an NMOS Vgs at a resistor-set current.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt tia VDD VSS IN OUT VB VC VN
* Gain NMOS: W/L 36/0.5 carries ~2.1 mA, gm ~7 mS; L 0.5 for ro and 1/f noise (18 um2)
XMN D IN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=16 ad=5.55 as=5.55 pd=43 ps=43
* NMOS cascode: lvt, narrow, so its capacitance at D and OUT keeps the loop's peaking low
XMK OUT VN D VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=4 ad=1.81 as=1.81 pd=13.95 ps=13.95
* Main source: 20x the bias diode, ~2.0 mA into D; L 1 for ro
XMA XA VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ad=59.5 as=59.5 pd=422 ps=422
* Its cascode: Vdsat ~0.33 V in the ~1.1 V above D; narrow for little capacitance at D
XMC D VC XA VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.5 nf=20 ad=30.45 as=30.45 pd=216.1 ps=216.1
* Clamp: off in use (gate IN, source OUT, Vsg = OUT - IN = 0 in the dark, <= ~0.2 V under
* data); if the mean-current sink outruns the output source, the gain NMOS turns off, D rises
* and this device lifts OUT above REF, so the loop backs off (without it the chain settled with
* the sink full on, OUT at 0.63-0.72 V)
XMD OUT IN D VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=3.63 as=3.63 pd=26.45 ps=26.45
* Output source: ~0.1 mA into OUT, the cascode's current; L 3 for ro, as OUT has ~0.5 V above it
XMO OUT VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=3 nf=4 ad=10.88 as=10.88 pd=76.45 ps=76.45
* Bias diode: 1/20 of the main source, ~100 uA set by RC and RB
XMB VBD VBD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
* RC: ~RC_VALUE; its drop sets the main source's Vsd (cascode gate below the diode)
XRC VBD VCT VSS sky130_fd_pr__res_high_po W=1 L=20
* RB: ~RB_VALUE; trims the trip point
XRB VCT VSS VSS sky130_fd_pr__res_high_po W=1 L=6.9
* Source bias filter: ~4 Mohm over an n-well at VDD and the lvt cap, inverted at Vsg 0.86-0.98 V:
* 19.6 pF at tt, 18.7-19.8 pF over the corners; corner ~2 kHz, so VB follows VDD from 20 kHz up
XRFL VBD VB VDD sky130_fd_pr__res_high_po W=0.35 L=4000
XCB VDD VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=20 nf=4 ad=25.4 as=25.4 pd=176 ps=176
* Cascode bias filter: as the source's; cap inverted at Vsg XCC_VSG: XCC_VALUE
XRFC VCT VC VDD sky130_fd_pr__res_high_po W=0.35 L=4000
XCC VDD VC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=20 nf=4 ad=25.4 as=25.4 pd=176 ps=176
* NMOS cascode bias: a copy of the bias diode's current into an NMOS diode, VN ~1.2-1.4 V,
* so D sits ~0.2 V above the gain NMOS's Vdsat at every corner
XMBN VNR VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
XMND VNR VNR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its filter to VSS: ~4 Mohm and an NMOS cap at VGS XCN_VGS: XCN_VALUE; corner ~2 kHz
XRFN VNR VN VSS sky130_fd_pr__res_high_po W=0.35 L=4000
XCN VSS VN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=20 nf=4 ad=21.8 as=21.8 pd=151 ps=151
* Rf: ~1.0 kohm with its head, sets Z ~830 ohm with loop gain ~8
XRF IN OUT VSS sky130_fd_pr__res_high_po W=2 L=4.9
* Cf: MIM 4.3 x 4.3 um, CF_VALUE; damps the loop that the cascode's high output resistance left
* with ~1 dB of peaking
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1
* wire load, fixed at every corner
CWI IN VSS 5f
CWO OUT VSS 5f
.ends tia
