ormtia transimpedance and bandwidth at maximum gain
* Code 63, dark, DC_EN = 1, TEST_EN = 0. Transimpedance at 1 MHz, -3 dB from it.
* The mean-current loop runs in the dark on its standing current: its closed-loop
* peaking below 1 MHz (lf_peaking_db) shows its phase margin.
* Then, with DC_EN = 0, the in-phase part of the 1 MHz response to 10 uA of light: the
* output must rise with light. A DC step would read only the residual of the VGA's offset
* loop, which nulls any steady difference; at 1 MHz that loop and the mean-current loop are
* out of the way.
.param code=63 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0 ac 1

.control
ac dec 40 1e3 1e10
let zt = abs(v(outp) - v(outn))
wrdata ac_max.txt zt
meas ac zt_1m find zt at=1e6
let zt_dbohm = db(zt_1m)
let zt_3db = zt_1m / sqrt(2)
meas ac bw when zt=$&zt_3db fall=last
meas ac zt_peak max zt from=1e6 to=1e10
meas ac zt_lf max zt from=1e3 to=1e6
let bw_mhz = bw / 1e6
let peaking_db = db(zt_peak / zt_1m)
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
let lf_peaking_db = db(zt_lf / zt_1m)
echo "peaking_db = $&peaking_db"
echo "lf_peaking_db = $&lf_peaking_db"

alterparam dc_en = 0
reset
ac lin 1 1e6 1e6
let light_step_mv = 1e3 * 10u * real(v(outp) - v(outn))
echo "light_step_mv = $&light_step_mv"
.endc
.end
