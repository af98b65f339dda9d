* tia: shunt-feedback inverter TIA, photocurrent into IN gives OUT falling (Z ~ 58 dBohm)
* IN (photodiode anode, ~1.1 V) in, OUT (dark trip point 1.06-1.19 V over corners) out; ~2.4 mA at tt
* VB out: the filtered bias of the assist source, for tia_ref's copy of it (a gate, no load)
* Inverter plus a resistor-biased PMOS source into OUT: the source sets most of the NMOS
* current, so the trip point follows a resistor rather than the P/N ratio and stays in its
* 1.05-1.2 V window at every corner (a plain inverter spreads ~180 mV over the corners).
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt tia VDD VSS IN OUT VB
* Gain NMOS: W/L 36/0.5 carries ~2.1 mA, gm ~8 mS; L 0.5 for ro and 1/f noise (18 um2)
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=16 ad=5.55 as=5.55 pd=43 ps=43
* Inverter PMOS: lvt for Vsg ~0.65 at the high trip point; small to keep C at IN
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=5.22 as=5.22 pd=38.6 ps=38.6
* Assist source: 20x the bias diode, ~2.1 mA; L 1 for ro, wide for Vsd,sat < 0.5 V
XMA OUT VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ad=59.5 as=59.5 pd=422 ps=422
* Bias diode: 1/20 of the source, ~100 uA set by RB
XMB VBD VBD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
* RB: ~8.9 kohm (head ~300 ohm + 26.4 squares); trims the trip point
XRB VBD VSS VSS sky130_fd_pr__res_high_po W=1 L=26.2
* Bias filter: ~1 Mohm and the lvt cap, inverted at Vsg 0.86-0.98 V: 19.6 pF at tt, 18.7-19.8 pF
* over the corners; corner ~8 kHz, so most of its kT/C lies below the band
XRFL VBD VB VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCB VDD VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=20 nf=4 ad=25.4 as=25.4 pd=176 ps=176
* Rf: ~1.0 kohm with its head, sets Z ~830 ohm with loop gain ~8
XRF IN OUT VSS sky130_fd_pr__res_high_po W=2 L=4.9
* wire load, fixed at every corner
CWI IN VSS 5f
CWO OUT VSS 5f
.ends tia
