ormtia supply rejection: VDD ripple as input-referred photocurrent
* 50 uA of mean light, DC_EN = 1, TEST_EN = 0. Per code, an AC run with 1 V of AC on VDD
* (photocurrent quiet), then one with 1 A of AC photocurrent (VDD quiet); the ripple's
* input-referred current is |(OUTP - OUTN)/VDD| / |(OUTP - OUTN)/IPD|, printed in nA per mV
* ((V/V)/(V/A) * 1e9/1e3) at 0.1, 1, 10 and 100 MHz. Code 63 is judged; 32 and 0 for the record.
* Codes change by alter of the code sources: one parse, one operating point per run.
.param code=63 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 50u ac 0

.control
foreach c 63 32 0
  if $c = 32
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
  end
  if $c = 0
    alter vc5 dc = 0
  end
  if $c = 63
    set sfx = ""
  else
    set sfx = "_code$c"
  end
  * ripple on VDD, photocurrent quiet
  alter ipd acmag = 0
  alter vdd acmag = 1
  ac dec 1 1e5 1e8
  let hs = mag(v(outp) - v(outn))
  let hs0 = hs[0]
  let hs1 = hs[1]
  let hs2 = hs[2]
  let hs3 = hs[3]
  set h0 = "$&hs0"
  set h1 = "$&hs1"
  set h2 = "$&hs2"
  set h3 = "$&hs3"
  * photocurrent, VDD quiet
  alter vdd acmag = 0
  alter ipd acmag = 1
  ac dec 1 1e5 1e8
  let zt = mag(v(outp) - v(outn))
  let p100k = 1e6 * $h0 / zt[0]
  let p1m = 1e6 * $h1 / zt[1]
  let p10m = 1e6 * $h2 / zt[2]
  let p100m = 1e6 * $h3 / zt[3]
  let ztk = zt[1] / 1e3
  echo "psr_na_per_mv_100k$sfx = $&p100k"
  echo "psr_na_per_mv_1m$sfx = $&p1m"
  echo "psr_na_per_mv_10m$sfx = $&p10m"
  echo "psr_na_per_mv_100m$sfx = $&p100m"
  echo "zt_1m_kohm$sfx = $&ztk"
end
.endc
.end
