* tia: shunt-feedback TIA, photocurrent into IN gives OUT falling (Z ~ 58 dBohm)
* IN (photodiode anode, ~1.1 V) in, OUT (dark trip point 1.06-1.18 V over corners) out; 2.84 mA at tt
* VB, VC, VN out: the filtered biases of the sources, the cascode and the NMOS cascode, for
* tia_ref's copies of them (gates, no load)
* NMOS gain device under an NMOS cascode. Its current comes as a cascoded PMOS source into the
* cascode node (D, ~0.6 V, where it has room) and a small PMOS source into OUT; no PMOS gate
* sits on IN, so OUT follows VDD only through the sources' output conductance (review S1).
* The sources are set by a resistor, so the trip point follows an NMOS Vgs at a resistor-set current.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt tia VDD VSS IN OUT VB VC VN
* Gain NMOS: W/L 48/0.5 carries 2.6 mA at tt (1.9-2.7 mA), gm 9.1 mS (7.0-11.3 mS over the
* corners); L 0.5 for ro and 1/f noise (24 um2)
XMN D IN VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=16 ad=7.4 as=7.4 pd=55.93 ps=55.93
* NMOS cascode: lvt, narrow, so its capacitance at D and OUT keeps the loop's peaking low
XMK OUT VN D VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=8 ad=3.92 as=3.92 pd=29.61 ps=29.61
* Main source: 26x the bias diode, 2.5 mA into D at tt (1.8-2.6 mA); L 1 for ro
XMA XA VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=520 L=1 nf=52 ad=76.85 as=76.85 pd=545.4 ps=545.4
* Its cascode: Vdsat 0.23-0.40 V in the 0.5-0.75 V above D; narrow for little capacitance at D
XMC D VC XA VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 nf=24 ad=36.25 as=36.25 pd=257.2 ps=257.2
* Clamp: the mean-current sink can outrun the output source (~0.13 mA); the gain NMOS then
* turns off, D rises to ~1.5 V and, without a clamp, REF - OUT stays positive and the loop sinks
* more (the chain settled with the sink full on, OUT at 0.63-1.14 V). Here D drives an inverter
* (trip ~1 V, D is 0.45-0.66 V in use over the corners) whose output turns on a PMOS from VDD into OUT.
* Inverter: NMOS long (a few uA at D = 0.6 V), lvt PMOS holds the clamp's gate at VDD in use
XMIN G D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP G D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamp PMOS: off in use (Vsg ~0), sources mA into OUT when G falls
XMD OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* Output source: 0.11 mA into OUT at tt (0.08-0.12 mA), the cascode's current; L 3 for ro, as OUT
* has ~0.5 V above it
XMO OUT VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=3 nf=4 ad=14.5 as=14.5 pd=101.4 ps=101.4
* Bias diode: 1/26 of the main source, 99 uA at tt (73-101 uA) set by RC and RB
XMB VBD VBD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
* RC: 6.9 kohm at tt (5.8-7.9 kohm); its drop sets the main source's Vsd (cascode gate below the diode)
XRC VBD VCT VSS sky130_fd_pr__res_high_po W=1 L=20
* RB: 2.4 kohm at tt (2.0-2.75 kohm); trims the trip point
XRB VCT VSS VSS sky130_fd_pr__res_high_po W=1 L=6.2
* Source bias filter: 2.0 Mohm at tt (1.6-2.3 Mohm) over an n-well at VDD and the lvt cap, inverted
* at Vsg 0.85-0.97 V: 19.6 pF at tt, 18.5-19.8 pF over the corners; corner ~4 kHz, so VB follows
* VDD from ~40 kHz up and the sources see no Vsg ripple there
XRFL VBD VB VDD sky130_fd_pr__res_high_po W=0.35 L=2000
XCB VDD VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=20 nf=4 ad=25.4 as=25.4 pd=176 ps=176
* Cascode bias filter: as the source's; cap inverted at Vsg 1.52-1.63 V: 21.3 pF at tt, 21.1-21.5 pF
* over the corners
XRFC VCT VC VDD sky130_fd_pr__res_high_po W=0.35 L=2000
XCC VDD VC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=20 nf=4 ad=25.4 as=25.4 pd=176 ps=176
* NMOS cascode bias: a copy of the bias diode's current into an NMOS diode, VN ~1.2-1.4 V,
* so D sits ~0.2 V above the gain NMOS's Vdsat at every corner
XMBN VNR VBD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
XMND VNR VNR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its filter to VSS: 1.0 Mohm at tt (0.82-1.18 Mohm) and an NMOS cap at VGS 1.21-1.38 V: 18.5 pF at
* tt, 18.4-18.6 pF over the corners; corner ~9 kHz
XRFN VNR VN VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCN VSS VN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=20 nf=4 ad=21.8 as=21.8 pd=151 ps=151
* Rf: 1.0 kohm with its head at tt (0.85-1.14 kohm), sets Z 862 ohm at tt (58.7 dBohm)
XRF IN OUT VSS sky130_fd_pr__res_high_po W=2 L=4.9
* Cf: MIM 8.5 x 8.5 um, ~151 fF at tt (~131-174 fF over the corners); damps the loop that the
* cascode's high output resistance leaves underdamped. At 6.5 x 6.5 um (88 fF) the peaking read
* 1.37 dB at the ff_hot_vlow crossing; now at most 0.45 dB at the crossings, the tia's bandwidth
* 0.88-1.22 GHz there
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
* wire load, fixed at every corner
CWI IN VSS 5f
CWO OUT VSS 5f
.ends tia
