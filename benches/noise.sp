ormtia input-referred noise at maximum gain
* Code 63, dark, DC_EN = 1. .noise of OUTP - OUTN against the photocurrent,
* integrated from 10 kHz to 250 MHz. Each block's share is its devices' output
* noise power over the total, scaled to the input-referred figure. in_rms_na_5u: the
* same with 5 uA of mean light, the loops settled on it. uns_dark: vga_offset's window
* UNS over VDD at the dark operating point (high would gear dcoc up for good).
.param code=63 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0 ac 1

.control
option sparse
op
let uns_dark = v(xafe.uns)/v(vdd)
echo "uns_dark = $&uns_dark"
noise v(outp, outn) Ipd dec 40 1e4 250e6 1
setplot noise2
let in_rms_na = 1e9 * inoise_total
echo "in_rms_na = $&in_rms_na"
print all > noise_parts.txt
alter @ipd[dc] = 5u
noise v(outp, outn) Ipd dec 40 1e4 250e6 1
setplot noise4
let in_rms_na_5u = 1e9 * inoise_total
echo "in_rms_na_5u = $&in_rms_na_5u"
.endc
.end
