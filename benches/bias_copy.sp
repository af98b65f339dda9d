bias copy accuracy
* IREF: 10 uA sunk by the chip reference; every output held at 0.45 V, then at 0.9 V
* figures: each output's current in uA at both voltages, the worst copy error against
* IREF in percent, the bias block's whole supply current in uA (with every output at 0.9 V), and
* the voltage IREF sits at, the headroom left to the chip's reference sink
.include ../spice/bias.spice

VDD vdd 0 {vdd}
IREF iref 0 10u
X1 vdd 0 iref o1 o2 o3 o4 o5 o6 o7 o8 bias
VO1 o1 0 0.45
VO2 o2 0 0.45
VO3 o3 0 0.45
VO4 o4 0 0.45
VO5 o5 0 0.45
VO6 o6 0 0.45
VO7 o7 0 0.45
VO8 o8 0 0.45

.control
let worst = 0
foreach vo 0.45 0.9
  foreach s vo1 vo2 vo3 vo4 vo5 vo6 vo7 vo8
    alter $s dc = $vo
  end
  op
  set k = 1
  foreach n dac gc vga1 vga2 buf test dcoc voc
    let i = vo{$k}#branch*1e6
    let e = abs(i/10 - 1)*100
    if e > worst
      let worst = e
    end
    if $vo = 0.45
      echo "ib_{$n}_045_ua = $&i"
    else
      echo "ib_{$n}_090_ua = $&i"
    end
    let kk = $k + 1
    set k = "$&kk"
  end
end
let idd = -vdd#branch*1e6
echo "copy_err_max_pct = $&worst"
echo "idd_ua = $&idd"
let viref = v(vdd) - v(iref)
echo "vdd_minus_iref = $&viref"
let iref_v = v(iref)
echo "iref_v = $&iref_v"
.endc
.end
