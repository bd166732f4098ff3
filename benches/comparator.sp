comparator offset, decision time, kickback, input resistance and supply current

.param common=100u
.param half=2.5u
.param period=5n
.param phase=1
.param center=0

* supply, with the comparator's own feed measured apart
vsupply vdd 0 {vdd}
vown vdd vdd_dut 0

* vbn_cmp replica stack as the bias builds it, at the density of the inputs at 100 uA
iref vdd vbn_cmp 40u
xreplicacg vbn_cmp vbn_cmp replica 0 sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=2.18p as=4.35p pd=13.9u ps=27.8u
xreplicadiode replica replica 0 0 sg13_lv_nmos w=3.2u l=0.4u ad=1.09p as=1.09p pd=7.08u ps=7.08u

* input currents
* Ideal sinks, so that the offset comes from the comparator's own devices. Each floating
* source moves half of the difference d = I(inp) - I(inn) from one input to the other, and only
* the one of the current phase is on (alterparam and reset between the three transients).
* The difference changes 1 ns after a strobe edge, or ramps so that it is on a 0.1 or 1 uA
* grid at the strobe edges.
isinkp mp 0 {common}
isinkn mn 0 {common}

* phase 1: edges 0 to 3 alternate +5 and -5 uA, edges 4 to 6 hold +5 uA, edges 7 to 14
* lead by 0.3 to 1.7 uA
ifirst mp mn pwl(0 {(phase==1)*half}
+ 3.5n {(phase==1)*half} 3.6n {-(phase==1)*half} 8.5n {-(phase==1)*half} 8.6n {(phase==1)*half}
+ 13.5n {(phase==1)*half} 13.6n {-(phase==1)*half} 18.5n {-(phase==1)*half} 18.6n {(phase==1)*half}
+ 33.5n {(phase==1)*half} 33.6n {(phase==1)*0.15u} 37.5n {(phase==1)*0.15u}
+ 72.5n {(phase==1)*0.85u})

* phase 2: edges 0 and 1 at -12 and -11 uA, then a coarse ramp from -10 to +10 uA in 1 uA steps
isecond mp mn pwl(0 {-(phase==2)*6u} 3.5n {-(phase==2)*6u} 3.6n {-(phase==2)*5.5u}
+ 8.5n {-(phase==2)*5.5u} 12.5n {-(phase==2)*5u} 112.5n {(phase==2)*5u})

* phase 3: around the coarse threshold, edge 0 at -3 uA and edge 1 one step below the ramp,
* then up in 0.1 uA steps over edges 2 to 25 and down over edges 26 to 48
ithird mp mn pwl(0 {(phase==3)*(center-3u)/2} 3.5n {(phase==3)*(center-3u)/2}
+ 3.6n {(phase==3)*(center-1.25u)/2} 8.5n {(phase==3)*(center-1.25u)/2}
+ 12.5n {(phase==3)*(center-1.15u)/2} 127.5n {(phase==3)*(center+1.15u)/2}
+ 132.5n {(phase==3)*(center+1.05u)/2} 242.5n {(phase==3)*(center-1.15u)/2})

* the mirror outputs and the wire
cinp mp 0 100f
cinn mn 0 100f

* port current sensors and the input resistance probe
vsensep inp mp 0
vsensen inn mn 0
iprobe mp 0 0

* strobe through 50 ohm
vstrobe strobe_source 0 pulse(0 {vdd} 2.5n 50p 50p {period/2-50p} {period})
rstrobe strobe_source strobe 50

xdut inp inn strobe vbn_cmp out outb vdd_dut 0 comparator

* bridge loads
cbridgep out 0 10f
cbridgen outb 0 10f

.control
save v(vdd) v(inp) v(inn) v(strobe) v(out) i(vown) i(vsensep) i(vsensen)
tran 10p 77.5n

let strobe_ratio = v(strobe) / v(vdd)
let out_ratio = v(out) / v(vdd)

* decision at edges 2 (out rises) and 3 (out falls)
meas tran strobe2 when strobe_ratio=0.5 rise=3
meas tran rise2 when out_ratio=0.5 rise=1 td=12n
meas tran strobe3 when strobe_ratio=0.5 rise=4
meas tran fall3 when out_ratio=0.5 fall=1 td=17n
let rise_ns = (rise2 - strobe2) * 1e9
let fall_ns = (fall3 - strobe3) * 1e9
let decision = max(rise_ns, fall_ns)
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision"

* lowest out while the decision stays high at edges 5 and 6, as a fraction of the supply;
* a latch whose two sides both pull down during regeneration shows a glitch here
meas tran held_min min out_ratio from=24n to=37.4n
echo "held_out_min = $&held_min"
* the same at edges 7 to 14, where inp leads by only 0.3 to 1.7 uA
meas tran held_small_min min out_ratio from=36.5n to=77.4n
echo "held_small_out_min = $&held_small_min"

* sense, 1 when +5 uA reads high and -5 uA reads low
meas tran high2 find out_ratio at=14n
meas tran low3 find out_ratio at=19n
let sense = (high2 gt 0.9) * (low3 lt 0.1)
echo "sense_ok = $&sense"

* kickback over the cycle of edge 5, from just before the edge to just before edge 6
meas tran before_p find v(inp) at=27.45n
meas tran before_n find v(inn) at=27.45n
meas tran top_p max v(inp) from=27.45n to=32.45n
meas tran bottom_p min v(inp) from=27.45n to=32.45n
meas tran top_n max v(inn) from=27.45n to=32.45n
meas tran bottom_n min v(inn) from=27.45n to=32.45n
meas tran after_p find v(inp) at=32.45n
let kick_p = max(top_p - before_p, before_p - bottom_p)
let kick_n = max(top_n - before_n, before_n - bottom_n)
let kickback = max(kick_p, kick_n) * 1e3
echo "kickback_mv = $&kickback"

* own supply current less the input currents, with out toggling at edges 1 to 4 and held at edges 5 and 6
meas tran supply_toggle avg i(vown) from=7.5n to=27.5n
meas tran input_p avg i(vsensep) from=7.5n to=27.5n
meas tran input_n avg i(vsensen) from=7.5n to=27.5n
meas tran supply_held avg i(vown) from=27.5n to=37.5n
meas tran held_p avg i(vsensep) from=27.5n to=37.5n
meas tran held_n avg i(vsensen) from=27.5n to=37.5n
let supply = (supply_toggle - input_p - input_n) * 1e6
let supply_hold = (supply_held - held_p - held_n) * 1e6
echo "supply_ua = $&supply"
echo "supply_hold_ua = $&supply_hold"

* input resistance with the strobe low
dc iprobe -1u 1u 2u
let rin = (v(inp)[0] - v(inp)[1]) / (i(vsensep)[1] - i(vsensep)[0]) / 1e3
echo "rin_kohm = $&rin"

* kickback left just before edge 6, against the quiet reset state at +5 uA
let quiet_p = (v(inp)[0] + v(inp)[1]) / 2
let residual = abs(tran1.after_p - quiet_p) * 1e3
echo "kickback_residual_mv = $&residual"

* coarse threshold, the first edge from 2 on that reads high, less half a step
* A draw whose threshold lies outside the ramp has no such edge, and the failed measure
* voids the run.
alterparam phase = 2
reset
tran 50p 113.5n
let out_ratio = v(out) / v(vdd)
meas tran coarse_edge when out_ratio=0.5 rise=1 from=11n to=113.4n
let coarse_index = floor((coarse_edge - 12.5e-9) / 5e-9)
let coarse = (-10 + coarse_index - 0.5) * 1e-6
let coarse_ua = coarse * 1e6
echo "coarse_ua = $&coarse_ua"

* offset and hysteresis from 0.1 uA ramps up and down around the coarse threshold
* a positive offset needs inp to sink more than inn before out goes high
alterparam phase = 3
alterparam center = $&coarse
reset
tran 50p 243.5n
let out_ratio = v(out) / v(vdd)
meas tran up_edge when out_ratio=0.5 rise=1 from=11n to=128.4n
meas tran down_edge when out_ratio=0.5 fall=1 from=131n to=243.4n
let up_index = floor((up_edge - 12.5e-9) / 5e-9)
let down_index = floor((down_edge - 132.5e-9) / 5e-9)
let threshold_up = tran2.coarse - 1.15e-6 + 0.1e-6 * up_index - 0.05e-6
let threshold_down = tran2.coarse + 1.05e-6 - 0.1e-6 * down_index + 0.05e-6
let offset = (threshold_up + threshold_down) / 2 * 1e6
let hysteresis = (threshold_up - threshold_down) * 1e6
echo "offset_ua = $&offset"
echo "hysteresis_ua = $&hysteresis"
.endc

.end
