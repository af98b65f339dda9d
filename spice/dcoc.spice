* dcoc: mean photocurrent cancellation, a gm-C integrator of INP - INN driving a degenerated sink
* INP (REF) and INN (tia OUT) in, 1.05-1.2 V; ISINK (IPD): 10 uA sourced, 0-260 uA sunk; DC_EN in, 0/VDD
* IB: 10 uA sourced in by the bias block; ~42 uA from VDD at tt, 10 uA of it the standing current
* UNS in: vga_offset's window, high while the ~2.5 us mean of |INP - INN| > ~10 mV; it switches in
* the acquisition gear (five more output units, integrator x6) when DC_EN is high and no hold runs
* VC drives a source-degenerated lvt sink (~2.0 kohm): ~0.17 mS at the dark 10 uA, ~0.45 mS at 260 uA.
* The integrator's tail comes from a constant-gm reference, so its gm follows a resistor, and the
* loop's unity gain stays within 20-100 kHz from 5 to 250 uA. A standing 10 uA source lets the loop
* correct either way in the dark. An overload (REF - GN past ~0.2 V, 226-263 uA of light over the
* corners, above the largest data's ones at 200 uA) holds VC for 1.3-1.6 us, then forces a run of
* 5.5-7 us before the hold may fire again, so a lasting overload cannot stop acquisition.
* Ratioed mirrors are equal unit instances: the kit's models give a narrow single finger up to
* 2.5x the current per um of a multi-finger device of the same finger width.
* Junction areas: ad=as=0.29*W*(nf+1)/(2*nf), pd=ps=(nf+1)*(W/nf+0.29)
.subckt dcoc VDD VSS INP INN DC_EN ISINK IB UNS
* DC_EN INVERTER
* Pull-down 4/0.15: its noise on ENB reaches IPD through the standing switch
XIP ENB DC_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB DC_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87

* BIAS
* IB diode: four 2/4 units, 2.5 uA each; L 4 for matching
XMBA IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Standing reference: four units, 10 uA into the PMOS diode
XMT2A PB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2B PB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2C PB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2D PB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode: twin of XMST, Vsg 0.92-1.05 V
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45

* CONSTANT-GM REFERENCE
* Mirror: lvt 4/4, 1:1
XMPA BETA_P BETA_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC BETA_N BETA_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Diode: W/L 16, as the pair, at 2.1-3.8 uA
XMNA BETA_N BETA_N VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
* K = 4: four copies of XMNA
XMNKA BETA_P BETA_N BETA_R VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMNKB BETA_P BETA_N BETA_R VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMNKC BETA_P BETA_N BETA_R VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMNKD BETA_P BETA_N BETA_R VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
* RB: ~19 kohm (16-22 over corners); gm of XMNA ~ ln(4)/RB
XRB BETA_R VSS VSS sky130_fd_pr__res_high_po W=0.35 L=18
* Start-up: ~0.1 uA into the diode, no zero-current state
XMSU BETA_N PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Tail: three copies of XMNA, 6.1-11.5 uA
XMT1A TAIL BETA_N VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMT1B TAIL BETA_N VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMT1C TAIL BETA_N VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* INTEGRATOR
* INN resistor: ~11 kohm, hides the pair from tia OUT
* (none on INP: REF's 18 pF takes the pair's charge)
XRI2 INN GN VSS sky130_fd_pr__res_high_po W=0.35 L=10
* Pair: weak inversion, gm 84-108 uS; 256 um2 for 1/f
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
XM2 D2 GN TAIL VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
* Mirror diodes: five 4/16 units a side, Vov ~0.3 V
XMP1A D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1C D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1D D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1E D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2A D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2D D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2E D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Outputs: one unit each, gm 4.1-5.1 uS at 0.6-1.15 uA
XMP1O VO D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2O D3 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Turn-round: 2/20, Vdsat <= 0.33 V under the dark VC (>= 0.43 V)
XMN3 D3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3O VO D3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Integrating cap: stacked MIMs, VC to VSS, so VC starts at rest
* 12.6 pF (11.2 cap low, 14.1 cap high), any bias
XCI1 VC VSS sky130_fd_pr__cap_mim_m3_1 W=56 L=56 MF=1
XCI2 VC VSS sky130_fd_pr__cap_mim_m3_2 W=56 L=56 MF=1
* Reset when DC_EN = 0
XSW1 VC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OVERLOAD TRIGGER
* Trips at REF - GN ~0.2 V (~250 uA of light): REF's follower drops 2.5 uA across RD
* more than GN's, so the trip follows res_high_po as the tia's Rf does
* Followers: lvt, 8/1 for matching, 2.5 uA each
XMCA VDD INP CSA VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMCB VDD GN CSB VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* RD: 68 kohm (58-78), 170 mV at 2.5 uA, the threshold's level shift
XRD CSA CSX VSS sky130_fd_pr__res_high_po W=0.35 L=67
* Follower sinks: one IB unit each
XMCT1 CSX IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2 CSB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Comparator: lvt PMOS pair, 4/1 for matching, gates at 0.2-0.5 V
XMCP1 CD CSX CT VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP2 TRIP CSB CT VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail: one PB unit, 2.5 uA
XMCTP CT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Load mirror: 2/1, 1:1; TRIP rises when GN's follower falls below CSX
XMCN1 CD CD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2 TRIP CD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRIPB = not TRIP; minimum logic, NMOS half width
XITP TRIPB TRIP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XITN TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* FIRE = not TRIPB; minimum logic
XIFP FIRE TRIPB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIFN FIRE TRIPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD TIMING
* Set: SN = not (FIRE and ARMED and DC_EN); minimum logic. With the loop off (DC_EN low) the hold
* rests: under a lasting overload with DC_EN low it would otherwise cycle hold and forced run for
* ever, and with no DC state the operating point failed at ss_cold (dcoc_loop, 250 uA, DC_EN low)
XSNP1 SN FIRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP2 SN ARMED VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP3 SN DC_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN1 SN FIRE SNX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN2 SNX ARMED SNY VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN3 SNY DC_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Latch: HOLD = not (SN and RELEASE), RELEASE = not (RN and HOLD)
* RELEASE side 2/0.15: it drives the 80/0.5 PMOS equalizer
XLAP1 HOLD SN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAP2 HOLD RELEASE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAN1 HOLD SN LAX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAN2 LAX RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP1 RELEASE RN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBP2 RELEASE HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN1 RELEASE RN LBX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN2 LBX HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold timer: one PB unit, 2.5 uA, into CH from HOLD rising; RN falls at VH ~0.9 V
* Reset switch: minimum, holds VH within mV of VSS at 2.5 uA
XMHS VH PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHR VH HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HOLDB: its own inverter, so no DC loop through VH can hold HOLD high at the op;
* minimum logic
XHBP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CH: 4.94 pF tt; 5.54 ss_hot, ss_hot_rlow, ss_cold; 4.37 ff_cold (MIM, any bias)
XCH1 VH VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCH2 VH VSS sky130_fd_pr__cap_mim_m3_2 W=35 L=35 MF=1
* RN = not VH; L 0.5 on the slow input for less crowbar current
XRNP RN VH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNN RN VH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Forced run: four PB units in series, ~0.6 uA, into CL from the hold's end; discharged in the hold
XMLS1 VL PB LS1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS2 LS1 PB LS2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS3 LS2 PB LS3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS4 LS3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Discharge: minimum, empties CL within ~10 ns of the hold's start
XMLR VL HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CL: 5.23 pF tt; 5.86 ss_hot, ss_hot_rlow, ss_cold; 4.63 ff_cold (MIM, any bias)
XCL1 VL VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
XCL2 VL VSS sky130_fd_pr__cap_mim_m3_2 W=36 L=36 MF=1
* ARMED: CL past ~0.9 V; L 0.5 on the slow input for less crowbar current
XALP UNARM VL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XALN UNARM VL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAAP ARMED UNARM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAAN ARMED UNARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INTEGRATOR HOLD
* Equalizers: D1 to D2 while HOLD is high, both outputs equal, VC held
* (the PMOS alone has ~0.1 V of overdrive at ss_cold)
XMEQ D1 RELEASE D2 VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
XMEQN D1 HOLD D2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
* Output switch: VO off VC while HOLD is high, so the mirrors' ~1 % Vds mismatch
* (~13 nA, 1 mV a hold) stays off VC; small, for ~0.1 fC of injection
XTGN VO RELEASE VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP VO HOLD VC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ACQUISITION GEAR
* Five more output units, each a copy of XMP1O, XMP2O, XMN3 and XMN3O at the same W/L and a
* quarter of the area, so the copy is balanced by itself and adds ~5x the integrator's current
* into VC while GEAR is high. At full size they doubled the capacitance on D1 and D2, and the
* geared loop had 51-55 deg of phase margin (dcoc_loop, copy J); their mismatch only acts while
* the gear runs; off, VG rests on D3G through XGSN, so the copy runs on itself at the same density
* and D3G stays biased (no turn-on kick); ~4.5 uA more from VDD at tt
XMG1A VG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1B VG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1C VG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1D VG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1E VG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2A D3G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2B D3G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2C D3G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2D D3G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2E D3G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3A D3G D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3B D3G D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3C D3G D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3D D3G D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3E D3G D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4A VG D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4B VG D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4C VG D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4D VG D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4E VG D3G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GEARB = not (UNS and DC_EN and RELEASE): no gear in the overload hold or with the loop off;
* minimum logic
XGNP1 GEARB UNS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP2 GEARB DC_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP3 GEARB RELEASE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN1 GEARB UNS GX1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN2 GX1 DC_EN GX2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN3 GX2 RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GEAR = not GEARB; minimum logic
XGIP GEAR GEARB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIN GEAR GEARB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Gear switch: VG onto VO, transmission gate for VC at 0.43-1.32 V; 1/0.5, ~1 fC of injection
XGTN VG GEAR VO VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTP VG GEARB VO VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rest switch: VG onto D3G while GEAR is low, so VG has a state at the operating point (floating
* between the copy's PMOS and NMOS halves, it stopped dcoc_loop's operating point at ss_cold); D3G
* sits an NMOS Vgs above VSS (0.80 V at ss_cold), which the switch passes with its gate at VDD; 1/0.5
XGSN VG GEARB D3G VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK
* Sink: lvt, Vgs <= 0.73 V at 260 uA, so VC <= 1.30 V; ~1.1 nA off (ss_hot)
XMS ISINK VC VS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2
* RS: ~2.0 kohm (1.7-2.3), 0.44-0.60 V at 260 uA. At 2.1 kohm VC reached ~1.32 V at 260 uA, where
* the integrator's output PMOS (XMP1O) has ~0.39 V of Vsd at 1.71 V: the residual read 2.03 mV at
* ss_hot. At 1.85 kohm the loop's unity gain read 104 kHz at the ss_rclow crossing (limit 100)
XRS VS VSS VSS sky130_fd_pr__res_high_po W=2 L=11

* STANDING SOURCE
* Filter: ~1 Mohm, corner ~37 kHz, bias noise kept out of IPD
XRF PB PB_FILTERED VSS sky130_fd_pr__res_high_po W=0.35 L=1000
* Filter cap: lvt PMOS at Vsg 0.92-1.06 V, inverted; 4.29 pF at tt, 4.24-4.35 pF over the corners
XCF VDD PB_FILTERED VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=20 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87
* Source: 10 uA, saturated to IPD = 1.2 V at VDD = 1.71 V; L 8 for ro
XMST ST PB_FILTERED VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* Switch: regular Vt, body to source, <= 40 mV at 10 uA; small,
* since its gate charge loads IPD (40/0.5 cost 8 % of bandwidth)
XSST ISINK ENB ST ST sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

* wire load, fixed at every corner
CWC VC VSS 2f
CWG GN VSS 2f
.ends dcoc
