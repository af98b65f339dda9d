vga_offset window: trip threshold, trip delay and idle leak
* vga_offset alone, its window inputs INP and INN driven through 1 kohm from the tia's trip point;
* stage 2's outputs (SENP, SENN) at their common mode, the correction outputs into 10 kohm, IC2 at
* 0 V (aux pair off), CODE5 and DC_EN at VDD; 5 fF on UNS for dcoc's gear gates.
* trip_pos_mv, trip_neg_mv: INP - INN where UNS crosses VDD/2 in a DC sweep (0.25 mV steps);
* trip_least_mv the smaller magnitude. trip_delay_us: UNS past VDD/2 after INP - INN steps by
* 40 mV (10 ns edge), as light brings. leak_na: current of the two pull-ups into UNS held at 0 V
* with the inputs equal (the pull-down carries none there), in a second copy.
VDD vdd 0 {vdd}
VSP senp 0 1.2
VSN senn 0 1.2
RCP vdd corp 10k
RCN vdd corn 10k
VIC ic2 0 0
VC5 c5 0 {vdd}
VDE de 0 {vdd}

* WINDOW UNDER TEST
IB vdd ib 10u
VINP inpd 0 pwl(0 1.1 1u 1.1 1.01u 1.14)
VINN innd 0 1.1
RINP inpd inp 1k
RINN innd inn 1k
X1 vdd 0 senp senn corp corn ic2 inp inn c5 de ib uns vga_offset
CUNS uns 0 5f

* LEAK COPY
IB2 vdd ib2 10u
VUNS uns2 0 0
X2 vdd 0 senp senn corp2 corn2 ic2 inp2 inp2 c5 de ib2 uns2 vga_offset
VINP2 inp2 0 1.1
RCP2 vdd corp2 10k
RCN2 vdd corn2 10k

.control
op
let leak_na = 1e9*i(vuns)
echo "leak_na = $&leak_na"
dc vinn 1.125 1.075 -0.00025
let f = v(uns)/v(vdd)
meas dc tn when f=0.5 fall=1
meas dc tp when f=0.5 rise=1
let trip_neg_mv = 1000*(1.1 - tn)
let trip_pos_mv = 1000*(1.1 - tp)
let trip_least_mv = (trip_pos_mv - trip_neg_mv - abs(trip_pos_mv + trip_neg_mv))/2
echo "trip_pos_mv = $&trip_pos_mv"
echo "trip_neg_mv = $&trip_neg_mv"
echo "trip_least_mv = $&trip_least_mv"
alter @vinn[dc] = 1.1
tran 5n 6u
let g = v(uns)/v(vdd)
meas tran tu when g=0.5 rise=1 from=1u
let trip_delay_us = (tu - 1u)*1e6
echo "trip_delay_us = $&trip_delay_us"
.endc
.end
