gain_ctrl law and fitted k
* bias from a 10 uA reference; the dac drives ICTRL through all 64 codes (operating points)
* each output into a diode-connected nfet_01v8_lvt W/L 2/0.5, as the stage's mirror input
* k: least squares of (IC1 + IC2)/2 = Ibias + Ictrl^2/(8 I0), k = Ibias/(4 I0) (target 0.55)
* law: 20 log10(IC2/IC1) of copy A against code; linear_range_db is the largest span of a
* code window whose least-squares line stays within +/-1.5 dB, slope_db_per_code its slope
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/gain_ctrl.spice

VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
IREF iref 0 10u
XB vdd 0 iref ibdac ibgc nc1 nc2 nc3 nc4 nc5 nc6 bias
VNC nc 0 0.7
RNC1 nc1 nc 1
RNC2 nc2 nc 1
RNC3 nc3 nc 1
RNC4 nc4 nc 1
RNC5 nc5 nc 1
RNC6 nc6 nc 1

VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
XD vdd 0 c0 c1 c2 c3 c4 c5 iout ibdac dac
VICT iout ictrl 0
XG vddg 0 ictrl ic1a ic2a ic1b ic2b ibgc gain_ctrl

* stage mirror inputs
V1A ic1a d1a 0
V2A ic2a d2a 0
V1B ic1b d1b 0
V2B ic2b d2b 0
XL1A d1a d1a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2A d2a d2a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1B d1b d1b 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2B d2b d2b 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
set pl = $curplot
setplot const
let vd = {$pl}.v(vdd)
destroy $pl
let cd = vector(64)
let ict = vector(64)*0
let i1a = vector(64)*0
let i2a = vector(64)*0
let i1b = vector(64)*0
let i2b = vector(64)*0
let idg = vector(64)*0
let vct = vector(64)*0

* CODE SWEEP
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  let v4 = b4*vd
  let v5 = b5*vd
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  op
  set pl = $curplot
  setplot const
  let ict[code] = {$pl}.vict#branch*1e6
  let i1a[code] = {$pl}.v1a#branch*1e6
  let i2a[code] = {$pl}.v2a#branch*1e6
  let i1b[code] = {$pl}.v1b#branch*1e6
  let i2b[code] = {$pl}.v2b#branch*1e6
  let idg[code] = -{$pl}.vddg#branch*1e6
  let vct[code] = {$pl}.v(ictrl)
  destroy $pl
  let code = code + 1
end

* K FIT
let xx = ict*ict
let yy = (i1a + i2a)/2
let xm = mean(xx)
let ym = mean(yy)
let bfit = mean((xx - xm)*(yy - ym))/mean((xx - xm)*(xx - xm))
let afit = ym - bfit*xm
let i0fit = 1/(8*bfit)
let kfit = afit/(4*i0fit)
let kfitb = 0
let yb = (i1b + i2b)/2
let ybm = mean(yb)
let bb = mean((xx - xm)*(yb - ybm))/mean((xx - xm)*(xx - xm))
let kfitb = 2*(ybm - bb*xm)*bb

* LAW AND ITS LINEAR RANGE
let g = 20*log10(i2a/i1a)
let best = 0
let bslope = 0
let bi = 0
let bj = 0
let i = 0
while i < 63
  let j = 63
  while j > i
    let y = g[$&i,$&j]
    let span = vecmax(y) - vecmin(y)
    if span > best
      let x = cd[$&i,$&j]
      let xw = mean(x)
      let yw = mean(y)
      let sl = mean((x - xw)*(y - yw))/mean((x - xw)*(x - xw))
      let dev = vecmax(abs(y - yw - sl*(x - xw)))
      if dev <= 1.5
        let best = span
        let bslope = sl
        let bi = i
        let bj = j
      end
    end
    let j = j - 1
  end
  let i = i + 1
end

let lawspan = g[63] - g[0]
let icmin = vecmin(i1a)
let ic2min = vecmin(i2a)
if ic2min < icmin
  let icmin = ic2min
end
let ic0 = ict[0]
let ic31 = ict[31]
let ic32 = ict[32]
let ic63 = ict[63]
let idmax = vecmax(idg)
let vctmin = vecmin(vct)
let vctmax = vecmax(vct)
let abmax = vecmax(abs(g - 20*log10(i2b/i1b)))
echo "k_fit = $&kfit"
echo "k_fit_b = $&kfitb"
echo "ibias_fit_ua = $&afit"
echo "i0_fit_ua = $&i0fit"
echo "linear_range_db = $&best"
echo "slope_db_per_code = $&bslope"
echo "window_first_code = $&bi"
echo "window_last_code = $&bj"
echo "law_span_db = $&lawspan"
echo "ictrl_code0_ua = $&ic0"
echo "ictrl_code63_ua = $&ic63"
echo "ic_min_ua = $&icmin"
echo "copy_ab_diff_db = $&abmax"
echo "v_ictrl_min = $&vctmin"
echo "v_ictrl_max = $&vctmax"
echo "idd_gain_ctrl_max_ua = $&idmax"
.endc
.end
