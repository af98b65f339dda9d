* ormtia receive front end: the analog leaves wired as in the plan's block diagram.
* IPD takes the photocurrent (anode), OUTP - OUTN rises with light. CODE0 is the LSB.
* IREF: the chip's reference sinks 10 uA from this pin. Logic inputs are 0 / VDD.
.include bias.spice
.include dac.spice
.include gain_ctrl.spice
.include tia.spice
.include tia_ref.spice
.include dcoc.spice
.include testgen.spice
.include vga_stage.spice
.include outbuf.spice
.include vga_offset.spice

.subckt ormtia_afe VDD VSS IREF IPD OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST_EN DC_EN

* Bias and gain control
Xbias VDD VSS IREF ib_dac ib_gc ib_vga1 ib_vga2 ib_buf ib_test ib_dcoc ib_voc bias
Xdac VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ictrl ib_dac dac
Xgc VDD VSS ictrl ic1a ic2a ic1b ic2b ib_gc gain_ctrl

* Input side
Xtia VDD VSS IPD tia_out tia_vb tia_vc tia_vn tia
Xref VDD VSS tia_vb tia_vc tia_vn ref tia_ref
Xdcoc VDD VSS ref tia_out DC_EN IPD ib_dcoc uns dcoc
Xtest VDD VSS TEST_EN IPD ib_test testgen

* Signal path: the TIA drives INN so that the output rises with light
Xvga1 VDD VSS ref tia_out s1p s1n ic1a ic2a ib_vga1 vga_stage
Xvga2 VDD VSS s1p s1n s2p s2n ic1b ic2b ib_vga2 vga_stage
Xbuf VDD VSS s2p s2n OUTP OUTN ib_buf outbuf

* VGA offset loop: senses stage 2, corrects at stage 1's outputs by an input-referred share
* (its aux tail copies stage 1's IC2); learns only at code >= 32 (CODE5) and holds while
* stage 1's input (REF - tia OUT) is unsettled; that window (uns) also gears dcoc up
Xvoc VDD VSS s2p s2n s1p s1n ic2a ref tia_out CODE5 DC_EN ib_voc uns vga_offset

* Wire loads between blocks: ~0.1 fF/um of minimum metal2 over the routes of the floorplan, fixed at every corner
Cw_ipd IPD VSS 10f
Cw_tia tia_out VSS 8f
Cw_ref ref VSS 8f
Cw_s1p s1p VSS 5f
Cw_s1n s1n VSS 5f
Cw_s2p s2p VSS 5f
Cw_s2n s2n VSS 5f
.ends
