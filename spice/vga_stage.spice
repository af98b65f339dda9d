* vga_stage: one dB-linear gain stage, OUTP - OUTN = +sqrt((IC2 + 4u)/(IC1 + 4u)) (INP - INN)
* VDD VSS supplies; INP INN inputs (common mode 1.0-1.3 V); OUTP OUTN outputs (VDD - Vgs,load)
* IC1 IC2 gain currents sourced in (2.9-65.9 uA); IB 10 uA sourced in (CMFB and fixed currents)
* Draws 1.98 mA at code 0 and 1.37 mA at code 63 (tt), 4 (IC1 + 4 uA) of it in the replica
* A fixed 40 uA a side from IB joins pair and loads, unlike the plan: the lvt devices leave square
* law at the law's ends, which made the law too steep and the code-0 pair too weak for THD
.subckt vga_stage VDD VSS INP INN OUTP OUTN IC1 IC2 IB
* junctions: 0.29 um strips, ad=as=0.29*Wf*(nf+1)/2, pd=ps=(2*Wf+0.58)*(nf+1)/2

* PAIR, one isolated p-well, body to the tail
* Pair: W/L 24/0.25 (= loads, M = 1); Vgs ~0.78 V at ~660 uA keeps the tail out of triode at ss_cold
* Eight 3 um fingers: halves of four for the drawn ABBA, sources shared
XM1 OUTN INP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 nf=8 ad=3.92 as=3.92 pd=29.6 ps=29.6
XM2 OUTP INN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 nf=8 ad=3.92 as=3.92 pd=29.6 ps=29.6

* LOADS, isolated p-wells, body to source
* Well junctions to the deep n-well: in the extracted netlist only (Magic's area term, not
* the kit's pw2dn: its diode stalls .op, and LVS refuses a capacitor standing in for it)
* Load: W/L 24/0.25, 69-699 uA; gm ~1.1 mS at 69 uA sets the code-63 pole
XML1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 nf=10 ad=3.83 as=3.83 pd=29.6 ps=29.6
XML2 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 nf=10 ad=3.83 as=3.83 pd=29.6 ps=29.6

* REPLICA LOAD
* Replica: four load fingers, carries 4 (IC1 + 4 uA), 0.4 of each load; the same 2.4 um
* finger as the loads, since the kit's corner Vth has a 1/W term in each drawn finger's width
XMLR VDD VDD REP REP sky130_fd_pr__nfet_01v8_lvt W=9.6 L=0.25 nf=4 ad=1.74 as=1.74 pd=13.5 ps=13.5

* IC2 MIRROR: tail = 20 IC2
* Diode: 3 fingers 5/0.5; Vgs ~0.65 V at 65.9 uA
XMD2 IC2 IC2 VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2
* Tail: 60 fingers, ~1.25 mA at code 63; copies 0.91-0.95 of 20 IC2 there (ss_cold to
* ff_cold), since its Vds sits well under the diode's; the law takes the ratio in its fit
XMT TAIL IC2 VSS VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=60 ad=44.2 as=44.2 pd=323 ps=323
* Gate hold: MIM 35 x 35 um, 2.47 pF (2.77 cap high, 2.19 cap low); the tail's Cgd fed the
* input's common mode into this node (7 kohm at code 0), modulating the tail at 50 MHz
XCT IC2 VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

* IC1 MIRROR: replica sink = 4 IC1, output sinks = 12 IC1, all of one 4/2 finger
* Diode: two 4/2 fingers, Vov ~0.35 V at 65.9 uA
XMD1 IC1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Replica sinks: four twins of the diode, 4 IC1; L 2 holds them within ~1 % of the diode
* at code 63, where REP sits ~0.6 V above it
XMSR1 REP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMSR2 REP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMSR3 REP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMSR4 REP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Sinks: 24 fingers, 12 IC1 against the load's 10 IC1, so the PMOS sources keep 10 IC2 + 2 IC1
* (~24 % of the load current at code 0) and the CMFB stays in control at every code
XMS1 OUTP IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=2 nf=24 ad=14.5 as=14.5 pd=107 ps=107
XMS2 OUTN IC1 VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=2 nf=24 ad=14.5 as=14.5 pd=107 ps=107

* PMOS SOURCES, gates from the CMFB
* Source: W/L 40/0.25, ~620 uA at Vsd 0.55 V (code 63); short L for drain area
XMP1 OUTP VG VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=10 ad=6.38 as=6.38 pd=47.2 ps=47.2
XMP2 OUTN VG VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=10 ad=6.38 as=6.38 pd=47.2 ps=47.2

* FIXED CURRENTS FROM IB, 2 uA a finger
* Bias diode: five 2/1 fingers at 10 uA
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
* Replica extra: eight fingers, 16 uA, so each load carries 10 IC1 + 40 uA; 2 um fingers
* as in the bias diode, which share its corner Vth (a W=4 device read 8 % high at ff_cold)
XMXR RX IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ad=2.61 as=2.61 pd=20.6 ps=20.6
* Drop: diode from REP, 16 uA, own p-well (body to RX); holds RX at 0.24-0.70 V over codes
* and corners (0.24-0.40 V at ss_cold), a Vgs under REP: XMXR read +5 % with its drain at 1.2 V
XMXC REP REP RX RX sky130_fd_pr__nfet_01v8_lvt W=16 L=0.25 nf=4 ad=2.9 as=2.9 pd=21.5 ps=21.5
* Tail extra: 40 fingers, 80 uA, 40 uA a side; code-0 pair at 69 uA, law +/-11.5 dB a stage
XMXT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=40 ad=11.9 as=11.9 pd=94 ps=94

* CMFB AMPLIFIER, 10 uA from IB, then a follower of 40 uA to VG
* Amplifier tail: 10 uA keeps gm low for a small compensation capacitor; Vds - Vdsat >= 120 mV
* at ss_cold, code 0, where CT sits lowest (0.20 V)
XMB1 CT IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
* Sense pair: lvt 2/2, small gates on the outputs. lvt lifts CT a threshold higher than the
* regular 2/1 did, which left the tail 43 mV over Vdsat at ss_cold; L 2 for output resistance,
* since C1, C2 drain at CX and C3, C4 at Y, up to 0.3 V higher
XMC1 CX OUTP CT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 CX OUTN CT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 Y REP CT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 Y REP CT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror: lvt 16/4; L 4 for output resistance: at L 1 the 0.1 V Vds gap to Y at ss_cold
* left 2 mV of offset, -3.5 % of load current
XMCP1 CX CX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
XMCP2 Y CX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
* Compensation: MIM 12 x 12 um, 0.30 pF (0.33 cap high, 0.26 cap low), Y to VDD, dominant pole
XMCC Y VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
* Follower: shifts Y down to VG; 40 uA lifts its pole above the loop's crossover; W 24 and
* its own p-well (body to VG) drop only ~0.55 V, so Y rests within 20 mV of CX at code 63 (tt),
* and 120-300 mV above it at code 0 over the corners, where VG sits highest (W 4, body to
* VSS: 0.8 V, Y 0.22 V above CX at code 63, 4 mV of offset, -7 % of load current)
XMF VDD Y VG VG sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=4 ad=4.35 as=4.35 pd=31.5 ps=31.5
XMB2 VG IB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=6.09 as=6.09 pd=48.1 ps=48.1

.ends vga_stage
