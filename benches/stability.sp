bias loop stability

vsupply vdd 0 {vdd}
vrt vrt 0 1.05
vrb vrb 0 0.55
xladder vrt vrb t_m8 t_m4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 vdd 0 reference_ladder

* trim code 15
rtrim4 0 trim4 50
rtrim3 vdd trim3 50
rtrim2 vdd trim2 50
rtrim1 vdd trim1 50
rtrim0 vdd trim0 50

xdut t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias

* converter loads
vtail_drain tail_drain 0 0.3
xpre_load tail_drain vbn_pre 0 0 sg13_lv_nmos w=2u l=0.5u m=170 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtail_load tail_drain vbn_tail tail_load_mid 0 sg13_lv_nmos w=8u l=0.3u m=216 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_load_low tail_load_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u m=216 ad=0.18p as=0.18p pd=2.36u ps=2.36u
* the replica's own tail dac on vbp_trim, 93 units
vtrim_drain trim_drain 0 0.53
xtrim_load trim_drain vbp_trim vdd vdd sg13_lv_pmos w=1u l=2u m=93 ad=0.34p as=0.34p pd=2.68u ps=2.68u
vsum_drain sum_drain 0 {vdd-0.2}
xsum_load sum_drain vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u m=296 ad=1.44p as=1.44p pd=16.36u ps=16.36u
vcg_drain cg_drain 0 0.5
xcg_load cg_drain vbp_cg sum_drain vdd sg13_lv_pmos w=8u l=0.13u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcmp_source cmp_source 0 0.45
vcmp_drain cmp_drain 0 0.9
xcmp_load cmp_drain vbn_cmp cmp_source 0 sg13_lv_nmos w=32u l=0.5u ng=4 m=40 ad=2.9p as=4.3p pd=19u ps=28u
vbleed_drain bleed_drain 0 {vdd-0.25}
xbleed_load bleed_drain vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u m=168 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ac current injected on either side of each amplifier's kelvin line
ibottom 0 xdut.bottom dc 0 ac 0
ibottom_sense 0 xdut.bottom_sense dc 0 ac 0
itop 0 xdut.top dc 0 ac 0
itop_sense 0 xdut.top_sense dc 0 ac 0

* the constant-gm loop is broken at the link from its amplifier to the pmos gates, which carry a
* miller cap, so both injections count: the link's resistance comes from a copy of it
igm_out 0 xdut.gm_out dc 0 ac 0
igm_gate 0 xdut.gm_gate dc 0 ac 0
ilink 0 link dc 0 ac 0
xlink_copy link 0 0 rppd w=2u l=0.5u

* guesses near the running state; without them the operating point falls back to a transient one.
* The bias guesses are the slow_cold solution: guesses near typical put slow_cold out of reach of
* gmin and source stepping, while these leave the other corners within it
.nodeset v(xdut.sense)=0 v(xdut.senseb)={vdd} v(xdut.vbn_master)=0.348 v(xdut.vbn_cascode)=0.754 v(xdut.top)=1.0 v(xdut.bottom)=0.6
+ v(xdut.top_gate)={vdd-0.39} v(xdut.vbp_master)={vdd-0.55} v(xdut.ready_compare)={vdd} v(xdut.readyb)=0 v(ready)={vdd}
+ v(xdut.bottom_plus)={vdd-0.45} v(xdut.bottom_minus)={vdd-0.45} v(xdut.top_plus)={vdd-0.45} v(xdut.top_minus)={vdd-0.45}
+ v(xdut.bottom_tail)=0.28 v(xdut.top_tail)=0.55 v(xdut.replica)=0.63 v(vbn_pre)=0.4 v(vbn_tail)=0.56
+ v(vbp_sum)={vdd-0.561} v(vbp_cg)=0.33 v(vbn_cmp)=1.03
+ v(xdut.gm_gate)={vdd-0.5} v(xdut.gm_out)={vdd-0.5} v(xdut.gm_diode)=0.318 v(xdut.gm_drain)=0.26
+ v(xdut.gm_hold)={vdd} v(xdut.gm_kick)=0 v(xdut.gm_ok)={vdd} v(vbp_pre)={vdd-0.55}
+ v(xdut.ready_delay)=0 v(xdut.settled)={vdd} v(xdut.rate)=0 v(xdut.rate_out)={vdd} v(xdut.hold)=0 v(xdut.steady)={vdd}
+ v(vbp_trim)={vdd-0.573} v(xdut.vbn_trim)=0.359 v(xdut.dac_cascode)=0.767 v(xdut.trim_cascode)=0.344
+ v(xdut.share_tail)=0.302 v(xdut.share_drain)={vdd-0.521} v(xdut.share_dump)={vdd-0.492}

.control
op
let span_offset_pct = 100 * (v(xdut.top) - v(xdut.bottom) - v(t64) + v(t0)) / (v(t64) - v(t0))
let started = 0
if v(xdut.sense) < v(vdd) / 2
  let started = 1
end
if v(xdut.gm_hold) < v(vdd) / 2
  let started = 0
end
echo "span_offset_pct = $&span_offset_pct"
echo "started = $&started"

alter ibottom acmag=1
ac dec 40 1k 10g
alter ibottom acmag=0
alter ibottom_sense acmag=1
ac dec 40 1k 10g
alter ibottom_sense acmag=0
alter itop acmag=1
ac dec 40 1k 10g
alter itop acmag=0
alter itop_sense acmag=1
ac dec 40 1k 10g
alter itop_sense acmag=0
alter igm_out acmag=1
alter ilink acmag=1
ac dec 40 1k 10g
alter igm_out acmag=0
alter igm_gate acmag=1
ac dec 40 1k 10g

* the amplifier gate draws no current, so the two injections differ by a series voltage
* across the line: d = t/(1 + t), the return ratio t of a break at the gate
let db = (ac1.v(xdut.bottom) - ac2.v(xdut.bottom)) / (ac2.v(xdut.bottom_sense) - ac2.v(xdut.bottom))
let dt = (ac3.v(xdut.top) - ac4.v(xdut.top)) / (ac4.v(xdut.top_sense) - ac4.v(xdut.top))
let gain_bottom = db / (1 - db)
let gain_top = dt / (1 - dt)
let frequency = real(ac4.frequency)

* unity crossing by interpolation in log frequency
let mag = db(gain_bottom)
let phase = 180 + cph(gain_bottom) * 180 / pi
let k = 0
while mag[k + 1] > 0
  let k = k + 1
end
let fraction = mag[k] / (mag[k] - mag[k + 1])
let bottom_unity_mhz = 1e-6 * exp(ln(frequency[k]) + fraction * (ln(frequency[k + 1]) - ln(frequency[k])))
let bottom_margin_deg = phase[k] + fraction * (phase[k + 1] - phase[k])
let bottom_gain_db = mag[0]
let mag = db(gain_top)
let phase = 180 + cph(gain_top) * 180 / pi
let k = 0
while mag[k + 1] > 0
  let k = k + 1
end
let fraction = mag[k] / (mag[k] - mag[k + 1])
let top_unity_mhz = 1e-6 * exp(ln(frequency[k]) + fraction * (ln(frequency[k + 1]) - ln(frequency[k])))
let top_margin_deg = phase[k] + fraction * (phase[k + 1] - phase[k])
let top_gain_db = mag[0]

* constant-gm loop by double injection: the difference of the two runs is a series voltage of one
* link resistance, and the first run alone is a current injection at the amplifier's output
let link = real(ac5.v(link)[0])
let out_voltage = ac6.v(xdut.gm_out) - ac5.v(xdut.gm_out)
let voltage_gain = -out_voltage / (out_voltage + link)
let forward = (ac5.v(xdut.gm_out) - ac5.v(xdut.gm_gate)) / link
let current_gain = (1 - forward) / forward
let gain_gm = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let mag = db(gain_gm)
let phase = 180 + cph(gain_gm) * 180 / pi
let k = 0
while mag[k + 1] > 0
  let k = k + 1
end
let fraction = mag[k] / (mag[k] - mag[k + 1])
let gm_unity_mhz = 1e-6 * exp(ln(frequency[k]) + fraction * (ln(frequency[k + 1]) - ln(frequency[k])))
let gm_margin_deg = phase[k] + fraction * (phase[k + 1] - phase[k])
let gm_gain_db = mag[0]

* one phase_margin_deg a loop: bottom, top, constant-gm
echo "phase_margin_deg = $&bottom_margin_deg"
echo "phase_margin_deg = $&top_margin_deg"
echo "phase_margin_deg = $&gm_margin_deg"
echo "bottom_margin_deg = $&bottom_margin_deg"
echo "bottom_unity_mhz = $&bottom_unity_mhz"
echo "bottom_gain_db = $&bottom_gain_db"
echo "top_margin_deg = $&top_margin_deg"
echo "top_unity_mhz = $&top_unity_mhz"
echo "top_gain_db = $&top_gain_db"
echo "gm_margin_deg = $&gm_margin_deg"
echo "gm_unity_mhz = $&gm_unity_mhz"
echo "gm_gain_db = $&gm_gain_db"
.endc
.end
