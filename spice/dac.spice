* dac: 6-bit offset-binary current DAC, Ictrl = (code - 31.5) Ilsb, Ilsb = IREF/10
* CODE0 (LSB) to CODE5: 0 / VDD logic in; IOUT: current out of the pin, -31.5 to +31.5 uA,
* compliance 0.4-1.1 V; IB: 10 uA in
* 105 uA from VDD: 63 uA of binary sources (always on), 31.5 uA of offset, 10 uA reference
* Ilsb is IREF/10, not the plan's IREF/11, so the law spans 45 dB with the stages' fixed
* current; that tenth also takes the DAC 5 uA over the plan's 0.1 mA
.subckt dac VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 IOUT IB
* junctions: xschem's sky130 finger formula, 0.29 um diffusion

* NMOS REFERENCE
* IB diode: W/L 44/8 at 10 uA; L 8 because its copy's drain sits higher
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=8 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
* PMOS reference pull: 10 uA, the diode's copy; the wide diode above it (Vgs ~0.5 V,
* isolated p-well) drops its drain to ~0.35-0.7 V, near the IB diode's, or CLM adds ~4 %
XNP xp IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=8 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XNPC pd pd xp xp sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PMOS SOURCES
* Unit: one 4/4 finger per Ilsb, Vov ~0.2 V; the diode is 10 units
XPD pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XS0 s0 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 s1 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS2 s2 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XS3 s3 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XS4 s4 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XS5 s5 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=4 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* OFFSET SINK
* Half the binary total, 31.5 Ilsb, taken from the same PMOS gate (31 units and a 4/8
* half unit) so the code 31/32 crossing rests on PMOS ratios alone; turned down to IOUT
* by a 1:1 NMOS mirror, W/L 48/8, whose diode sits near IOUT's mid-code 0.65 V
XPH1 h pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=124 L=4 nf=31 ad=18.56 as=18.56 pd=137.28 ps=137.28
XPH2 h pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH h h VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=8 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XNK IOUT h VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=8 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* STEERING
* Pairs: lvt 2/0.35 (its shortest), widened with the bit current (bit 5 8/0.35, ~50 mV at 29 uA,
* ss_cold); on gate low, off gate at VDD
XW0 IOUT c0n s0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0 VSS c0 s0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1 IOUT c1n s1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 VSS c1 s1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2 IOUT c2n s2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 VSS c2 s2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3 IOUT c3n s3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 VSS c3 s3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW4 IOUT c4n s4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XD4 VSS c4 s4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XW5 IOUT c5n s5 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XD5 VSS c5 s5 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* CODE BUFFERS
* Minimum inverters, two per bit: cKn then cK
XI0N c0n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P c0n CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ0N c0 c0n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ0P c0 c0n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N c1n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P c1n CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ1N c1 c1n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ1P c1 c1n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N c2n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P c2n CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ2N c2 c2n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ2P c2 c2n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N c3n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P c3n CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ3N c3 c3n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ3P c3 c3n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N c4n CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P c4n CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ4N c4 c4n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ4P c4 c4n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5N c5n CODE5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P c5n CODE5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJ5N c5 c5n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ5P c5 c5n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load, fixed at every corner
CW1 IOUT VSS 20f
CW2 pd VSS 10f
.ends
