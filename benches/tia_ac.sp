tia and tia_ref: transimpedance, bandwidth, peaking, dark trip point
* Photodiode: 1 A ac source in parallel with 0.5 pF, through 50 ohm to IPD; 0.1 pF pad at IPD
* Loads: 35 fF on OUT (stage 1 INN) and on REF (stage 1 INP); dark; separate supplies
* Figures: z1m_dbohm (1 MHz), bw_mhz (-3 dB from 1 MHz), peak_db, vout_v (dark trip point),
* ref_minus_out_mv (dark), idd_tia_ma, idd_ref_ma
.include ../spice/tia.spice
.include ../spice/tia_ref.spice

VDDT vddt 0 {vdd}
VDDR vddr 0 {vdd}

* photodiode
IPH 0 pdn dc 0 ac 1
CPD pdn 0 0.5p
RPD pdn ipd 50
CPAD ipd 0 0.1p

XTIA vddt 0 ipd out vb vc vn tia
XREF vddr 0 vb vc vn ref tia_ref
CLO out 0 35f
CLR ref 0 35f

.control
op
let vout_v = v(out)
let ref_minus_out_mv = (v(ref) - v(out))*1000
let idd_tia_ma = -i(vddt)*1000
let idd_ref_ma = -i(vddr)*1000
echo "vout_v = $&vout_v"
echo "ref_minus_out_mv = $&ref_minus_out_mv"
echo "idd_tia_ma = $&idd_tia_ma"
echo "idd_ref_ma = $&idd_ref_ma"
ac dec 50 100k 20g
let zdb = vdb(out)
meas ac z1m_dbohm find zdb at=1meg
meas ac zmax_dbohm max zdb
let zcut = z1m_dbohm - 3
meas ac fcut_hz when zdb=zcut fall=last
let peak_db = zmax_dbohm - z1m_dbohm
let bw_mhz = fcut_hz/1e6
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
.endc
.end
