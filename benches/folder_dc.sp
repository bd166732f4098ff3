folder alone: dc crossing of F0 with ideal drives

* the pairs see the preamps' output common mode, and the middle pair is swept through its crossing
* while the two below it are switched positive and the two above negative, as near code 32
vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.22}
vhigh high cm 0.15
vlow low cm -0.15
vhalf in2p cm dc 0 ac 1
ehalf in2n cm in2p cm -1

* bias from ideal currents at It = 100 uA into one unit of each kind
itail vdd vbn_tail 10u
xtail_upper vbn_tail vbn_tail tail_mid 0 sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_lower tail_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
isum vbp_sum 0 10u
xsum vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u
vcg_source vdd cg_source 0.3
icg vbp_cg 0 40u
xcg vbp_cg vbp_cg cg_source vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

xdut high low high low in2p in2n low high low high vbn_tail vbp_sum vbp_cg
+ own4p own4n own3p own3n own2p own2n own1p own1n prev1p prev1n prev2p prev2n prev3p prev3n vdd 0 folder

* outputs held where the comparators' common-gate inputs sit
vout out 0 0.48
vmeter_p out own4p 0
vmeter_n out own4n 0
vown3p out own3p 0
vown3n out own3n 0
vown2p out own2p 0
vown2n out own2n 0
vown1p out own1p 0
vown1n out own1n 0
vprev1p out prev1p 0
vprev1n out prev1n 0
vprev2p out prev2p 0
vprev2n out prev2n 0
vprev3p out prev3p 0
vprev3n out prev3n 0

.control
dc vhalf -0.05 0.05 0.25m
let f0 = i(vmeter_p) - i(vmeter_n)
let vd = v(in2p, in2n)
meas dc crossing find vd when f0=0
let df0 = deriv(f0)
meas dc slope find df0 when f0=0
let offset_mv = abs(crossing) * 1e3
let slope_ua_per_mv = abs(slope) * 1e3 / 2
echo "folder_offset_mv = $&offset_mv"
echo "f0_slope_ua_per_mv = $&slope_ua_per_mv"

* small-signal delay of F0 at the crossing, the summing node and the mirror diode together
ac dec 50 1meg 10g
let phase = cph(i(vmeter_p) - i(vmeter_n))
let delay = -deriv(phase) / (2 * pi)
meas ac delay_low find delay at=10meg
let f0_delay_ps = delay_low * 1e12
echo "f0_delay_ps = $&f0_delay_ps"
.endc
.end
