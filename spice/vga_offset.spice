* vga_offset: slow loop nulling the VGA's own output offset (review S3, S12). SENP SENN: stage 2's
* outputs (1 Mohm); CORP CORN: stage 1's outputs, where a pair at 1/12 of stage 1's pair and tail
* subtracts (VI - VR)/12 from stage 1's input at every code; IC2: stage 1's IC2 node; INP INN: stage
* 1's inputs (2 Mohm); CODE5 DC_EN logic; IB 10 uA in. Below code 32 VI returns to VR (rest); with
* DC_EN high it holds while |INP - INN| > ~10 mV and runs 13x faster ~3 us after CODE5 rises; UNS
* out: that window (high while unsettled), dcoc's acquisition gear
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt vga_offset VDD VSS SENP SENN CORP CORN IC2 INP INN CODE5 DC_EN IB UNS

* BIAS
* IB diode: three 2/4 fingers at 10 uA, L 4 for matching
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Sense tail: three 0.5/16 in series, ~69 nA; a 0.42/20 device fails its operating point at ss_cold
XMT1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT2 T2 IB T1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT3 TAIL IB T2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VR's current: the sense tail's twin
XMR1 R1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR2 R2 IB R1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR3 VR IB R2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VR: two twins of the mirror diode at its current each, so VI rests at D1's voltage (no
* systematic sense offset) and the aux pair's gates sit 1.2-1.45 V, clear of its tail
XMV1 VR VR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 VR VR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE: CODE5 high learns, low returns to rest
* Inverter: minimum devices, nA loads
XIP C5B CODE5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN C5B CODE5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Steering: 1/0.5, nA through each, a few mV dropped
XSA TA CODE5 TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB TB C5B TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GEAR: for ~3 us after CODE5 rises (DC_EN high), 0.83 uA more in the sense tail: fu x13, so the
* rest state left below code 32 is corrected within the 2 us the code-step rows allow
* Delay: 1.8 Mohm and MIM 32 x 32 um, 2.06 pF (2.31 cap high, 1.83 cap low), ~3.7 us
XRG CODE5 RCD VSS sky130_fd_pr__res_high_po W=0.35 L=2000
XCG RCD VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
* First inverter: 0.5/2, a few uA while RCD ramps
XGP1 ND RCD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGN1 ND RCD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Second inverter and NOR: minimum devices; GEAR = CODE5 and not the delayed CODE5
XGP2 DD ND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 DD ND VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGP3 GX C5B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP4 GEAR DD GX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3 GEAR C5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGN4 GEAR DD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Gear current: one 0.5/16 on the IB diode, 0.83 uA, switched by GEAR and DC_EN into the tail
XGT GT IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGS1 GS GEAR GT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGS2 TAIL DC_EN GS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE INTEGRATOR
* Input resistors: ~1 Mohm, so stage 2's outputs see ~56 kohm of distributed RC at 500 MHz,
* not the pair's gates, and the data is filtered (corner ~1 MHz) before the pair
XRP SENP GP VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XRN SENN GN VSS sky130_fd_pr__res_high_po W=0.35 L=1000
* Sense pair: weak inversion at ~35 nA a side; L 8 for the OTA's DC gain (~100)
XMSP D1 GP TA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN VI GN TA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rest pair: the sense pair's twin, a follower of VR below code 32 (tau C/gm ~10 us)
XMQP D1 VR TB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQN VI VI TB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror: diode on the SENP side, so VI rises when SENP > SENN; L 16 for output resistance
XMPD D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO VI D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Integrating cap VI to VR: MIM m3_1 and m3_2 stacked, 50 x 50 um each, 10.1 pF (11.3 cap high,
* 8.9 cap low); VI - VR starts at 0 with the supply (rest), and VR's ripple stays common mode
XCI1 VI VR sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCI2 VI VR sky130_fd_pr__cap_mim_m3_2 W=50 L=50 MF=1

* HOLD: window on stage 1's input, |INP - INN| > ~n Ut ln(4/3) (8.4-11.2 mV over the corners)
* Filters: 1 Mohm and MIM 35 x 35 um, 2.47 pF (2.77 cap high, 2.19 cap low): ~2.5 us, so a light
* step's window (and dcoc's gear) fires ~1.5 us on, before the sense winds VI up, and the largest
* data (400 uA p-p) leaves a few mV of ripple
XRFP INP FP VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XRFN INN FN VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCFP FP VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCFN FN VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
* Tails: four times the sense tail, ~0.28 uA each, so OU and OD slew far enough for pull-ups
* that leak little and still trip 1.3-2.0 us after a 40 mV step at the input, as light brings
XMU1 U1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 U2 IB U1 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 UT IB U2 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 D1B IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 D2B IB D1B VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 DT IB D2B VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pairs: three 4/4 fingers against four, weak inversion, so they balance at n Ut ln(4/3);
* the trip has ~1.6 mV sigma over mismatch at tt (4.7 mV the least of 30 samples). OU falls
* when FP - FN passes the threshold, OD when FN - FP does
XMUA OU FP UT VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMUB UM FN UT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMDA OD FN DT VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMDB DM FP DT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* Mirrors: lvt 2/20, long for matching; idle, the output carries three quarters of the
* diode's current in triode, ~0.17 V under VDD
XPUD UM UM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUO OU UM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD DM DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDO OD DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Either comparator low pulls UNS to VDD (wired OR). lvt 0.42/4: with OU and OD idle the two
* leak 7.6-12.7 nA over 20 mismatch samples at ff, 85 C, against the 69 nA pull-down; a pair
* of lvt 1/1 leaks ~94 nA there
XPCU UNS OU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCD UNS OD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* UNS pull-down: the sense tail's twin
XMN1 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN2 N2 IB N1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN3 UNS IB N2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Dump: with UNS and DC_EN high the sense tail draws from VDD, its pairs go dark, VI holds
XH1 HM UNS TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 VDD DC_EN HM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORRECTION, on stage 1's outputs
* Aux tail = stage 1's tail / 12: five 5/0.5 fingers on stage 1's IC2 diode (three there,
* sixty in its tail), 5/3 IC2
XMTA TX IC2 VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* and 6.7 uA from IB (stage 1's 80 uA / 12): two of the diode's fingers
XMXA TX IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* Aux pair: stage 1's pair / 12, 2/0.25 a side at its current density, so its gm is 1/12 of
* the pair's at every code; isolated p-well, body to the tail as stage 1's; 11.5-109 uA
XMAP CORP VI TX TX sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN CORN VR TX TX sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vga_offset
