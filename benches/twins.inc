* Twins of vga_stage devices for current probes, finger by finger as drawn: the kit's
* corner Vth shift has a 1/W term in the instance's width, which is one finger's in the
* extracted netlist and the whole device's in an nf instance

* LOAD: ten 2.4/0.25 fingers, gate and drain D, source and body S
.subckt load_twin D S
XF1 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF2 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF3 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF4 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF5 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF6 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF7 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF8 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF9 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XF10 D D S S sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends load_twin

* PMOS SOURCE: ten 4/0.25 fingers, body at S
.subckt pmos_source_twin D G S
XF1 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF3 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF4 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF5 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF6 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF7 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF8 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF9 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF10 D G S S sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pmos_source_twin
