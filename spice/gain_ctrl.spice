* gain_ctrl: Bult-Wallinga squarer and output mirrors that set the VGA's gain law
* ICTRL: control current in (positive into the pin), node sits at 0.44-0.89 V; IB: 10 uA in
* IC1A IC2A IC1B IC2B: sourced into each stage's NMOS diode at 0.54-0.95 V
* IC1 = 2 I2 + 1 uA, IC2 = 2 I1 + 1 uA (= Isq + Ibias - 2 I0 -/+ Ictrl, I1 - I2 = Ictrl);
* 2.7 to 68 uA each, 0.2 mA at most; the offset is 1 uA, not 2, see the offset sinks
.subckt gain_ctrl VDD VSS ICTRL IC1A IC2A IC1B IC2B IB
* junctions: xschem's sky130 finger formula, 0.29 um diffusion

* REFERENCE
* Unit: one 2/8 finger per uA; the IB diode is ten (Vov 0.14-0.21 V, node 0.61-0.66 V);
* L 8 keeps the copies 0.2 % low to 5.3 % high though their drains sit up to 0.66 V above it
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* I0 for the stack
XNT pt IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* Cascode gate: 2 uA into a 2/4 PMOS diode, Vov 0.36-0.48 V, leaves the mirror masters 0.24-0.39 V
XNC pc IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XPCD pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Offset sinks: half a unit (2/16), 0.5 uA each, not the 1 uA of Ibias - 2 I0: the weak
* device's moderate-inversion excess supplies the rest at the ends (fitted k 0.55-0.57);
* 2/1 cascodes at T keep P1 and P2's 0.9-1.43 V swing off the sinks
XNS1 s1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1C p1 t s1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 s2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2C p2 t s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stack feed: W/L 40/2, Vov 0.12-0.16 V, saturated with T 0.34-0.58 V under VDD
XPTD pt pt VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPT t pt VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* SQUARER LOOP
* Vgs1 + Vgs2 = Vgs3 + Vgs4 = 2 Vgs(I0) with four equal devices, W/L 12/8 at I0 = 9.8-10.5 uA:
* Vov0 0.18-0.27 V, the most the 2 Vgs stack allows at 1.71 V, so the weak device
* (0.07-0.1 I0 at the ends) stays near square law; L 8 for matching and output resistance.
* M2 and M3 sit in isolated p-wells, body to source, so all four share one Vth.
XM4 v0 v0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM3 t t v0 v0 sky130_fd_pr__nfet_01v8_lvt W=12 L=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1 ICTRL ICTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2 p2 t ICTRL ICTRL sky130_fd_pr__nfet_01v8_lvt W=12 L=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* I1 copy: M1's twin; its cascode (wide, gate at T) holds the drain at 0.63-0.84 V against
* M1's 0.44-0.89 V: 3.1-3.8 % high at code 0, 0.6 % low at code 63
XM1C x1 ICTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1CC p1 t x1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* OUTPUT MIRRORS
* Masters: W/L 40/1 carry I + 0.5 uA, 1.3-34 uA, at Vsg <= 0.81 V (ss_cold), which
* keeps M2 saturated at code 0; outputs twice the master. Cascodes 40/0.5 at pc copy
* the masters' Vsd onto the outputs: within +0.8 % at 31-34 uA, +6.6 % at 1.3-1.6 uA
* where the master's cascode is in triode (tt, ss_hot); +8.3 % and +38 % without them.
XP1D y1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XP1C p1 pc y1 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XP2D y2 p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XP2C p2 pc y2 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XO2A z2a p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO2AC IC2A pc z2a VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO2B z2b p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO2BC IC2B pc z2b VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO1A z1a p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO1AC IC1A pc z1a VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO1B z1b p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XO1BC IC1B pc z1b VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends
