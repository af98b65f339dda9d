* ormtia_afe as its Verilog-A model (model/ormtia.va), same ports as spice/ormtia_afe.spice.
* Load the compiled model first (pre_osdi build/model/ormtia.osdi); the card holds the tt fit.
.subckt ormtia_afe VDD VSS IREF IPD OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST_EN DC_EN
NAFE VDD VSS IREF IPD OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST_EN DC_EN ormtia_model
.ends
.model ormtia_model ormtia
