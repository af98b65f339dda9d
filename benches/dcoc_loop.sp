dcoc: mean-current loop with the tia and tia_ref
* Photodiode per copy: current source in parallel with 0.5 pF, through 50 ohm to IPD; 0.1 pF pad
* Loads: 35 fF on each OUT and on REF (a tia_ref per copy); IB 10 uA per dcoc; DC_EN through 100 ohm, 2 ns edges
* Copies: A 5 uA, B 200 uA and G 250 uA mean light (the range's top), +5 % step at 20 us,
* DC_EN = 1 (settled from the op); C 50 uA and H 250 uA, DC_EN rising at 5 us (start-up);
* D 50 uA, DC_EN = 0 (sink leak); E dark, DC_EN = 1; I 260 uA, DC_EN = 1 (the sink's top); F the dcoc alone with ISINK held at 1.2 V
* (top of the trip-point window) and INN 0.2 V above INP, so the integrator holds the sink off
* and only the standing source flows
* dcoc's UNS (the gear, from vga_offset's window in the chain) is held low: the rows here are the
* steady-state loop; the chain benches (offset_step, power_up, overload) run the gear. Copy J,
* 250 uA with the gear held on, gives the loop gain while it acquires: pm_gear_250u_deg and
* fu_gear_250u_khz (|T| = 1)
* Figures: fu_5u_khz, fu_200u_khz, fu_250u_khz (f_u = 1/(2 pi tau) from the 63 % point of the
* net current), resid_5u_mv, resid_200u_mv, resid_250u_mv, resid_260u_mv, resid_dark_mv (REF - OUT settled:
* the loop's input offset), tsettle_us, tsettle_250u_us (C, H: net current within 1 % of its
* final value), ileak_off_na (net current into ISINK with DC_EN = 0), inet_dark_ua (dark,
* DC_EN = 1: sink minus standing source, the tia's mismatch), istand_ua (copy F: the standing
* current, positive out of ISINK)
* Currents are net: positive out of IPD into ISINK
* Loop gain of copies E (dark), A (5 uA), B (200 uA), G (250 uA) at their operating points: 1 V AC
* in series between tia OUT and dcoc INN (11 kohm into a gate, so T = -OUT/INN). Figures pm_dark_deg,
* pm_5u_deg, pm_200u_deg, pm_250u_deg (180 deg + phase of T at |T| = 1), speak_dark_db (max
* 1/|1 + T| < 1 MHz), t1m_dark (|T| at 1 MHz, dark: what the loop leaves in the 1 MHz reading)
.include ../spice/tia.spice
.include ../spice/tia_ref.spice
.include ../spice/dcoc.spice

VDD vdd 0 {vdd}

* each copy has its own tia_ref: a shared REF carried one copy's step into the others; UNS is
* dcoc's gear input (0 but in copy J)
.subckt chain vdd ref en pdn out sk ipd uns
XREF vdd 0 vb vc vn ref tia_ref
CLR ref 0 35f
CPD pdn 0 0.5p
RPD pdn ipd 50
CPAD ipd 0 0.1p
XTIA vdd 0 ipd out vb vc vn tia
CLO out 0 35f
* loop-gain probe: 0 V in tran, 1 V AC between tia OUT and dcoc INN
VINJ inn out dc 0 ac 1
XDC vdd 0 ref inn en sk ib uns dcoc
IB vdd ib 10u
.ends

* logic levels through 100 ohm
VEN1 en1 0 {vdd}
REN1 en1 enh 100
VEN0 en0 0 0
REN0 en0 enl 100
VENC enc 0 pwl(0 0 5u 0 5.002u {vdd})
RENC enc encs 100

VMSA ipda ska 0
XA vdd refa enh pda outa ska ipda 0 chain
VMSB ipdb skb 0
XB vdd refb enh pdb outb skb ipdb 0 chain
VMSC ipdc skc 0
XC vdd refc encs pdc outc skc ipdc 0 chain
VMSH ipdh skh 0
XH vdd refh encs pdh outh skh ipdh 0 chain
VMSD ipdd skd 0
XD vdd refd enl pdd outd skd ipdd 0 chain
VMSE ipde ske 0
XE vdd refe enh pde oute ske ipde 0 chain
VMSG ipdg skg 0
XG vdd refg enh pdg outg skg ipdg 0 chain
VMSI ipdi ski 0
XI vdd refi enh pdi outi ski ipdi 0 chain
VMSJ ipdj skj 0
XJ vdd refj enh pdj outj skj ipdj vdd chain
.param stepa=0.25u stepb=10u stepg=12.5u
IPA 0 pda pwl(0 5u 20u 5u 20.05u {5u+stepa})
IPB 0 pdb pwl(0 200u 20u 200u 20.05u {200u+stepb})
IPG 0 pdg pwl(0 250u 20u 250u 20.05u {250u+stepg})
IPC 0 pdc dc 50u
IPH 0 pdh dc 250u
IPD 0 pdd dc 50u
IPE 0 pde dc 0
IPI 0 pdi dc 260u
IPJ 0 pdj dc 250u

* standing current alone: the sink driven off
XF vdd 0 inpf innf enh skf ibf 0 dcoc
IBF vdd ibf 10u
VINPF inpf 0 1.1
VINNF innf 0 1.3
VSKF skf 0 1.2

.control
save v(refa) v(refb) v(refe) v(refg) v(refi) v(outi) v(outa) v(outb) v(outc) v(outd) v(oute) v(outg)
+ i(vmsa) i(vmsb) i(vmsc) i(vmsd) i(vmse) i(vmsg) i(vmsh) i(vskf) v(xe.inn) v(xa.inn) v(xb.inn) v(xg.inn)
+ v(outj) v(xj.inn)
tran 20n 120u
let isa = i(vmsa)
let isb = i(vmsb)
let isc = i(vmsc)
let isd = i(vmsd)
let isg = i(vmsg)
meas tran isa0 find isa at=19u
meas tran isb0 find isb at=19u
meas tran isg0 find isg at=19u
meas tran resa find v(refa) at=19u
meas tran resb find v(refb) at=19u
meas tran resg find v(refg) at=19u
meas tran outa0 find v(outa) at=19u
meas tran outb0 find v(outb) at=19u
meas tran outg0 find v(outg) at=19u
let resid_5u_mv = (resa - outa0)*1000
let resid_200u_mv = (resb - outb0)*1000
let resid_250u_mv = (resg - outg0)*1000
meas tran resi find v(refi) at=100u
meas tran outi0 find v(outi) at=100u
let resid_260u_mv = (resi - outi0)*1000
let tha = isa0 + 0.632*0.25u
let thb = isb0 + 0.632*10u
let thg = isg0 + 0.632*12.5u
meas tran ta when isa=tha rise=1 from=20u
meas tran tb when isb=thb rise=1 from=20u
meas tran tg when isg=thg rise=1 from=20u
let fu_5u_khz = 1/(2*pi*(ta - 20.025u))/1000
let fu_200u_khz = 1/(2*pi*(tb - 20.025u))/1000
let fu_250u_khz = 1/(2*pi*(tg - 20.025u))/1000
meas tran isc_end find isc at=119u
let thc = 0.99*isc_end
meas tran tc when isc=thc rise=last
let tsettle_us = (tc - 5u)*1e6
let ish = i(vmsh)
meas tran ish_end find ish at=119u
let thh = 0.99*ish_end
meas tran th when ish=thh rise=last
let tsettle_250u_us = (th - 5u)*1e6
meas tran isd0 find isd at=100u
let ileak_off_na = abs(isd0)*1e9
meas tran ise0 find i(vmse) at=100u
let inet_dark_ua = ise0*1e6
meas tran oute0 find v(oute) at=100u
meas tran ref100 find v(refe) at=100u
let resid_dark_mv = (ref100 - oute0)*1000
meas tran istf find i(vskf) at=100u
let istand_ua = istf*1e6
echo "fu_5u_khz = $&fu_5u_khz"
echo "fu_200u_khz = $&fu_200u_khz"
echo "fu_250u_khz = $&fu_250u_khz"
echo "resid_5u_mv = $&resid_5u_mv"
echo "resid_200u_mv = $&resid_200u_mv"
echo "resid_250u_mv = $&resid_250u_mv"
echo "resid_260u_mv = $&resid_260u_mv"
echo "tsettle_us = $&tsettle_us"
echo "tsettle_250u_us = $&tsettle_250u_us"
echo "ileak_off_na = $&ileak_off_na"
echo "resid_dark_mv = $&resid_dark_mv"
echo "inet_dark_ua = $&inet_dark_ua"
echo "istand_ua = $&istand_ua"
ac dec 40 100 100e6
let tld = -v(oute)/v(xe.inn)
let tla = -v(outa)/v(xa.inn)
let tlb = -v(outb)/v(xb.inn)
let tlg = -v(outg)/v(xg.inn)
let tlj = -v(outj)/v(xj.inn)
let mtd = abs(tld)
let mta = abs(tla)
let mtb = abs(tlb)
let mtg = abs(tlg)
let mtj = abs(tlj)
let ptd = 180/pi*cph(tld)
let pta = 180/pi*cph(tla)
let ptb = 180/pi*cph(tlb)
let ptg = 180/pi*cph(tlg)
let ptj = 180/pi*cph(tlj)
meas ac fud when mtd=1 fall=1
meas ac fua when mta=1 fall=1
meas ac fub when mtb=1 fall=1
meas ac fug when mtg=1 fall=1
meas ac fuj when mtj=1 fall=1
meas ac phd find ptd at=fud
meas ac pha find pta at=fua
meas ac phb find ptb at=fub
meas ac phg find ptg at=fug
meas ac phj find ptj at=fuj
let pm_dark_deg = 180 + phd
let pm_5u_deg = 180 + pha
let pm_200u_deg = 180 + phb
let pm_250u_deg = 180 + phg
let pm_gear_250u_deg = 180 + phj
let fu_gear_250u_khz = fuj/1000
let sd = db(1/abs(1+tld))
meas ac sdmax max sd from=1e3 to=1e6
meas ac t1m_dark find mtd at=1e6
echo "pm_dark_deg = $&pm_dark_deg"
echo "pm_5u_deg = $&pm_5u_deg"
echo "pm_200u_deg = $&pm_200u_deg"
echo "pm_250u_deg = $&pm_250u_deg"
echo "pm_gear_250u_deg = $&pm_gear_250u_deg"
echo "fu_gear_250u_khz = $&fu_gear_250u_khz"
echo "speak_dark_db = $&sdmax"
echo "t1m_dark = $&t1m_dark"
.endc
.end
