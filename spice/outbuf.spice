* outbuf: differential source-follower output buffer, OUTP/OUTN follow INP/INN
* VDD VSS supplies; INP INN from stage 2 (0.88-1.26 V); OUTP OUTN drive 200 fF each to VSS
* IB 10 uA sourced in; each follower runs at 30 IB, 258-300 uA: 0.52-0.6 mA from VDD
.subckt outbuf VDD VSS INP INN OUTP OUTN IB
* junctions: 0.29 um strips, ad=as=0.29*Wf*(nf+1)/2, pd=ps=(2*Wf+0.58)*(nf+1)/2

* FOLLOWERS, isolated p-wells, body to source
* Follower: W/L 60/0.25, Vgs 0.62-0.68 V leaves the tail >= 0.2 V (ss_cold, code 0)
XMF1 VDD INP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8
XMF2 VDD INN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8
* Well: 12 x 7.5 um p-well in deep n-well, as the kit's pw2dn junction capacitance at
* 0.7 V reverse bias and 27 C (the kit's diode model stalls .op and transients):
* 38.5 fF tt, 30.3-46.6 fF over corners; the kit's diode at the chain's 1.24-1.51 V
* and each corner's temperature gives 25.3-42.4 fF, 9-18 % less
CDW1 OUTP VDD {0.77*90e-12*sw_pw_dnw_cj + 0.82*39*3.743e-16*sw_pw_dnw_cj/3.824e-4}
CDW2 OUTN VDD {0.77*90e-12*sw_pw_dnw_cj + 0.82*39*3.743e-16*sw_pw_dnw_cj/3.824e-4}

* TAILS, 30 IB each
* Bias diode: one 1.5/0.3 finger at 10 uA
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Tail: 30 fingers, 258-300 uA at Vdsat 0.09-0.14 V, Vds 0.2-0.64 V
XMT1 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.3 nf=30 ad=6.74 as=6.74 pd=55.5 ps=55.5
XMT2 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.3 nf=30 ad=6.74 as=6.74 pd=55.5 ps=55.5

* WIRE LOAD
* OUTP and OUTN lines: 5 fF each at every corner
C1 OUTP VSS 5f
C2 OUTN VSS 5f
.ends outbuf
