ormtia test-mode floor with the test current held off
* As the test-mode bench, but TEST_EN is held low by the bench while the
* sequencer runs: each code's on-minus-off reading is then the floor of the
* method (code changes, settling, numerical noise). floor_ratio is the largest
* |reading| over the code-8 step (20 uA times the 1 MHz AC transimpedance).
.include ../spice/ormtia_afe.spice
.include chain.inc
.include sequencer.inc
Ipd 0 pd dc 0 ac 1

.control
* reltol 1e-4, as the test-mode bench whose floor this is
alter vsel_ten dc = 1
tran 2n 8.3u
let vdiff = v(outp) - v(outn)
let vread = vector(13)
let k = 1
while k <= 12
  meas tran tstep when v(step)=0.9 rise=$&k
  let tread = tstep + 15n
  meas tran vk find vdiff at=$&tread
  let vread[k] = vk
  let k = k + 1
end
let floor_v = 0
let i = 0
while i < 4
  let n = 3 * i
  let f = abs(vread[n + 2] - (vread[n + 1] + vread[n + 3]) / 2)
  if f > floor_v
    let floor_v = f
  end
  let i = i + 1
end

* Code-8 step from the AC transimpedance
let vsup = mean(v(vdd))
alter vsel dc = $&vsup
alter vo3 dc = $&vsup
ac lin 1 1e6 1e6
let step8 = 20u * abs(v(outp) - v(outn))
let floor_uv = 1e6 * tran1.floor_v
let floor_ratio = tran1.floor_v / step8
echo "floor_uv = $&floor_uv"
let step8_uv = 1e6 * step8
echo "step8_uv = $&step8_uv"
echo "floor_ratio = $&floor_ratio"
.endc
.end
