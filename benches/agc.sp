ormtia AGC record: a bench loop around the Verilog-A model
* The chain of benches/chain.inc with the model fitted at one corner: benches/agc.py writes
* corner.inc (supply, temperature), top_model.spice (the fitted card) and prbs7_bits.inc
* into the run folder. DC_EN = 1, TEST_EN = 0.
* Photocurrent: 400 Mb/s PRBS7, 100 ps edges, low level 1/9 of the high (mean 0.625 of
* peak-to-peak, as typ), at five levels 5.48 dB apart, 32 to 400 uA peak-to-peak (20 to
* 250 uA mean, the mean-current loop's range), up the ladder and down again, t_level a
* level, 1 ns power edges. The operating point holds the first level's mean.
* The loop is the bench's: a rectifier-average detector of OUTP - OUTN against 200 mV
* peak-to-peak past a dead band, integrated in codes from code 32, rounded to the 6-bit code.
.include corner.inc
.include top_model.spice
.include @ROOT@/benches/chain.inc
.include prbs7_bits.inc

* LEVELS: peak-to-peak photocurrent, 1 V a milliampere
.param t_level=6u t_edge=1n
.param l1=0.032 step_ratio={pwr(0.4/0.032, 0.25)}
.param l2={l1*step_ratio} l3={l2*step_ratio} l4={l3*step_ratio} l5=0.4
Vlevel level 0 pwl(0 {l1} {t_level} {l1} {t_level+t_edge} {l2}
+ {2*t_level} {l2} {2*t_level+t_edge} {l3} {3*t_level} {l3} {3*t_level+t_edge} {l4}
+ {4*t_level} {l4} {4*t_level+t_edge} {l5} {5*t_level} {l5} {5*t_level+t_edge} {l4}
+ {6*t_level} {l4} {6*t_level+t_edge} {l3} {7*t_level} {l3} {7*t_level+t_edge} {l2}
+ {8*t_level} {l2} {8*t_level+t_edge} {l1} {9*t_level} {l1})

* PHOTOCURRENT: low 0.125, high 1.125 of peak-to-peak; bits from 0 to 1 (prbs7_bits.inc)
Bpd 0 pd I = 1e-3 * V(level) * (0.125 + V(bits))
Iac 0 pd dc 0 ac 1

* DETECTOR: twice the mean of |OUTP - OUTN - midline|, the peak-to-peak of NRZ bits
* Midline: OUTP - OUTN through 1 us, so the mean-current loop's slow offsets drop out
* Average: 100 ns, 40 bits; 10 times under t_loop, so the loop stays first order
.param t_midline=1u t_average=100n
Rmidline diff midline 1k
Cmidline midline 0 {t_midline/1k}
Bdiff diff 0 V = V(outp, outn)
Brectify rectified 0 V = 2 * abs(V(diff) - V(midline))
Raverage rectified swing 1k
Caverage swing 0 {t_average/1k}

* ERROR: swing less 200 mV, zero within the dead band
* Band 12 mV, 0.5 dB a side: over half the widest code step (0.84 dB), so one code settles
.param target=0.2 band=0.012
Bdeviation deviation 0 V = max(V(swing) - target - band, 0) + min(V(swing) - target + band, 0)

* INTEGRATOR: 1 V a code on 1 nF (ideal, the bench's), held at the range's ends, from 1 ns
* Rate k_loop codes a second a volt of error: small-signal time constant t_loop at target
* swing and 0.75 dB a code
.param c_integrator=1n t_loop=0.5u
.param k_loop={20 / (t_loop * target * ln(10) * 0.75)}
Bint 0 x I = c_integrator * u(time - 1n) * (max(-k_loop * V(deviation), 0) * u(63.45 - V(x))
+ + min(-k_loop * V(deviation), 0) * u(V(x) + 0.45))
Cint x 0 {c_integrator}
Vstart start 0 32
* Start: holds code 32 at the operating point; 1 s with Cint, no drift in the record
Rstart x start 1e9

* QUANTISER: nearest code, or code_hold when that is 0 or more
.param code_hold=-1
Bcode code 0 V = code_hold >= 0 ? code_hold : max(0, min(63, floor(V(x) + 0.5)))

* CODE BITS: 100 fF on each pin (ideal, the bench's), 100 ps edges through the chain's 1 kohm
BC0 c0d 0 V = {vdd}*(floor(V(code) + 1e-3) - 2*floor(V(code)/2 + 1e-3))
BC1 c1d 0 V = {vdd}*(floor(V(code)/2 + 1e-3) - 2*floor(V(code)/4 + 1e-3))
BC2 c2d 0 V = {vdd}*(floor(V(code)/4 + 1e-3) - 2*floor(V(code)/8 + 1e-3))
BC3 c3d 0 V = {vdd}*(floor(V(code)/8 + 1e-3) - 2*floor(V(code)/16 + 1e-3))
BC4 c4d 0 V = {vdd}*(floor(V(code)/16 + 1e-3) - 2*floor(V(code)/32 + 1e-3))
BC5 c5d 0 V = {vdd}*(floor(V(code)/32 + 1e-3) - 2*floor(V(code)/64 + 1e-3))
Cc0 c0 0 100f
Cc1 c1 0 100f
Cc2 c2 0 100f
Cc3 c3 0 100f
Cc4 c4 0 100f
Cc5 c5 0 100f
Vten tend 0 0
Vden dend 0 {vdd}

.control
pre_osdi @OSDI@
* the model's law: 1 MHz transimpedance at each code
shell rm -f agc_law.txt
let word = 0
while word < 64
  alterparam code_hold = $&word
  reset
  ac lin 1 1e6 1e6
  let zt_db = db(mag(v(outp) - v(outn)))
  echo "$&word $&zt_db" >> agc_law.txt
  destroy all
  let word = word + 1
end
* the record: code and detected swing on a 1 ns grid, nine levels of t_level (as benches/agc.py)
alterparam code_hold = -1
reset
save v(code) v(swing)
tran 1n 54u 0 50p
linearize v(code) v(swing)
wrdata agc_record.txt v(code) v(swing)
.endc
.end
