bias start-up from a supply ramp

* supply and references ramp together from zero over 100 ns; the supply then again over 1 us with the references standing
.param ramp = 100n
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vload rail 0 pwl(0 0 {ramp} {vdd})
vrt vrt 0 pwl(0 0 100n 1.05)
vrb vrb 0 pwl(0 0 100n 0.55)
xladder vrt vrb t_m8 t_m4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 rail 0 reference_ladder

* trim code 15
vtrim_high trim_high 0 pwl(0 0 {ramp} {vdd})
rtrim4 0 trim4 50
rtrim3 trim_high trim3 50
rtrim2 trim_high trim2 50
rtrim1 trim_high trim1 50
rtrim0 trim_high trim0 50

xdut t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias

* converter loads
vtail_drain tail_drain 0 pwl(0 0 {ramp} 0.3)
xpre_load tail_drain vbn_pre 0 0 sg13_lv_nmos w=2u l=0.5u m=169 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtail_load tail_drain vbn_tail tail_load_mid 0 sg13_lv_nmos w=8u l=0.3u m=215 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_load_low tail_load_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u m=215 ad=0.18p as=0.18p pd=2.36u ps=2.36u
* the replica's own tail dac on vbp_trim, 93 units
vtrim_drain trim_drain 0 pwl(0 0 {ramp} 0.53)
xtrim_load trim_drain vbp_trim rail rail sg13_lv_pmos w=1u l=2u m=93 ad=0.34p as=0.34p pd=2.68u ps=2.68u
vsum_drain sum_drain 0 pwl(0 0 {ramp} {vdd-0.2})
xsum_load sum_drain vbp_sum rail rail sg13_lv_pmos w=8u l=1u m=296 ad=1.44p as=1.44p pd=16.36u ps=16.36u
vcg_drain cg_drain 0 pwl(0 0 {ramp} 0.5)
xcg_load cg_drain vbp_cg sum_drain rail sg13_lv_pmos w=8u l=0.13u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcmp_source cmp_source 0 pwl(0 0 {ramp} 0.45)
vcmp_drain cmp_drain 0 pwl(0 0 {ramp} 0.9)
xcmp_load cmp_drain vbn_cmp cmp_source 0 sg13_lv_nmos w=32u l=0.5u ng=4 m=40 ad=2.9p as=4.3p pd=19u ps=28u
vbleed_drain bleed_drain 0 pwl(0 0 {ramp} {vdd-0.25})
xbleed_load bleed_drain vbp_pre rail rail sg13_lv_pmos w=2u l=1u m=167 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* meters, each drain held at its own gate voltage
etail tail_force 0 vbn_tail 0 1
vtail_meter tail_force tail_unit_drain 0
xtail_unit tail_unit_drain vbn_tail tail_unit_mid 0 sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_unit_low tail_unit_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
epre pre_force 0 vbn_pre 0 1
vpre_meter pre_force pre_drain 0
xpre_unit pre_drain vbn_pre 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
ebleed bleed_force 0 vbp_pre 0 1
vbleed_meter bleed_unit_drain bleed_force 0
xbleed_unit bleed_unit_drain vbp_pre rail rail sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
save v(vdd) v(t0) v(t64) v(xdut.top) v(xdut.bottom) v(ready) v(xdut.gm_hold) i(vpre_meter) i(vbleed_meter) i(vtail_meter)
tran 0.2n 2u 0 1n

* supply at 90 %
let last = length(time) - 1
let k = 0
while v(vdd)[k] < 0.9 * v(vdd)[last]
  let k = k + 1
end
let supplied = time[k]

* last sample with the resistor voltage outside 2 % of the tap span
let span = v(t64) - v(t0)
let error = abs(v(xdut.top) - v(xdut.bottom) - span) - 0.02 * abs(span)
let k = last
while k >= 0
  if error[k] > 0
    break
  end
  let k = k - 1
end

* a loop still outside the band at the end has not started
if k = last
  let start_ns = 1e5
else
  let start_ns = (time[k + 1] - supplied) * 1e9
  if start_ns < 0
    let start_ns = 0
  end
end
let span_offset_pct = 100 * (v(xdut.top)[last] - v(xdut.bottom)[last] - span[last]) / span[last]
let master_start_ns = start_ns

* constant-gm reference: last sample with the n1 unit outside 2 % of its final current; the
* reference counts as dead if its hold node is low or the unit carries less than half of 10 uA
let pre = i(vpre_meter)
let final = pre[last]
let gm_start_ns = 1e5
if (v(xdut.gm_hold)[last] > v(vdd)[last] / 2) & (final > 5e-6)
  let error = abs(pre - final) - 0.02 * final
  let k = last
  while k >= 0
    if error[k] > 0
      break
    end
    let k = k - 1
  end
  let gm_start_ns = (time[k + 1] - supplied) * 1e9
  if gm_start_ns < 0
    let gm_start_ns = 0
  end
end
let pre_unit_ua = 1e6 * final

* ready, and how far the vbn_tail unit and each constant-gm output still are from their final currents when it rises
let ready_ns = 1e5
let pre_at_ready_pct = 100
let bleed_at_ready_pct = 100
let tail_at_ready_pct = 100
let k = 0
while k <= last
  if (v(ready)[k] > v(vdd)[last] / 2) & (time[k] > supplied)
    let ready_ns = (time[k] - supplied) * 1e9
    let pre_at_ready_pct = 100 * (pre[k] - final) / final
    let bleed_at_ready_pct = 100 * (i(vbleed_meter)[k] - i(vbleed_meter)[last]) / i(vbleed_meter)[last]
    let tail_at_ready_pct = 100 * (i(vtail_meter)[k] - i(vtail_meter)[last]) / i(vtail_meter)[last]
    break
  end
  let k = k + 1
end

* one start_ns a reference: master, constant-gm
echo "start_ns = $&master_start_ns"
echo "start_ns = $&gm_start_ns"
echo "master_start_ns = $&master_start_ns"
echo "gm_start_ns = $&gm_start_ns"
echo "span_offset_pct = $&span_offset_pct"
echo "pre_unit_ua = $&pre_unit_ua"
echo "ready_ns = $&ready_ns"
echo "pre_at_ready_pct = $&pre_at_ready_pct"
echo "bleed_at_ready_pct = $&bleed_at_ready_pct"
echo "tail_at_ready_pct = $&tail_at_ready_pct"

* slow ramp: ready must wait until the supply has stopped, and the references must then hold
alterparam ramp = 1u
reset
tran 0.5n 2u 0 2n
let last = length(time) - 1
let k = 0
while v(vdd)[k] < 0.999 * v(vdd)[last]
  let k = k + 1
end
let stopped = time[k]
let master = (v(xdut.top)[last] - v(xdut.bottom)[last]) / (v(t64)[last] - v(t0)[last])
let pre = i(vpre_meter) / i(vpre_meter)[last]
let tail = i(vtail_meter) / i(vtail_meter)[last]
let slow_ready_ns = 1e5
let slow_master_at_ready_pct = 100
let slow_pre_at_ready_pct = 100
let slow_tail_at_ready_pct = 100
let k = 0
while k <= last
  if v(ready)[k] > v(vdd)[last] / 2
    let slow_ready_ns = (time[k] - stopped) * 1e9
    let slow_master_at_ready_pct = 100 * ((v(xdut.top)[k] - v(xdut.bottom)[k]) / (v(t64)[k] - v(t0)[k]) - master)
    let slow_pre_at_ready_pct = 100 * (pre[k] - 1)
    let slow_tail_at_ready_pct = 100 * (tail[k] - 1)
    break
  end
  let k = k + 1
end
echo "slow_ready_ns = $&slow_ready_ns"
echo "slow_master_at_ready_pct = $&slow_master_at_ready_pct"
echo "slow_pre_at_ready_pct = $&slow_pre_at_ready_pct"
echo "slow_tail_at_ready_pct = $&slow_tail_at_ready_pct"
.endc
.end
