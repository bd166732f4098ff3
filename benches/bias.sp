bias block: unit currents at trim codes 15, 31 and 0, constant-gm units, ready, trim settling and supply current

* supply ramp from zero, references held
vsupply vdd 0 pwl(0 0 100n {vdd})
vload rail 0 pwl(0 0 100n {vdd})
vrt vrt 0 1.05
vrb vrb 0 0.55
xladder vrt vrb t_m8 t_m4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 rail 0 reference_ladder

* code 15 from the start, 31 at 1.6 us, 0 at 2.1 us
vtrim_msb trim_msb 0 pwl(0 0 1.6u 0 1.60005u {vdd} 2.1u {vdd} 2.10005u 0)
vtrim_low trim_low 0 pwl(0 0 100n {vdd} 2.1u {vdd} 2.10005u 0)
rtrim4 trim_msb trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

xdut t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias

* converter loads, less the metered units below; eight pb units a preamp
vtail_drain tail_drain 0 0.3
xpre_load tail_drain vbn_pre 0 0 sg13_lv_nmos w=2u l=0.5u m=169 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtail_load tail_drain vbn_tail tail_load_mid 0 sg13_lv_nmos w=8u l=0.3u m=215 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_load_low tail_load_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u m=215 ad=0.18p as=0.18p pd=2.36u ps=2.36u
* the replica's own tail dac on vbp_trim, 93 units
vtrim_drain trim_drain 0 pwl(0 0 100n 0.53)
xtrim_load trim_drain vbp_trim rail rail sg13_lv_pmos w=1u l=2u m=93 ad=0.34p as=0.34p pd=2.68u ps=2.68u
vsum_drain sum_drain 0 pwl(0 0 100n {vdd-0.2})
xsum_load sum_drain vbp_sum rail rail sg13_lv_pmos w=8u l=1u m=295 ad=1.44p as=1.44p pd=16.36u ps=16.36u
vcg_drain cg_drain 0 0.5
xcg_load cg_drain vbp_cg sum_drain rail sg13_lv_pmos w=8u l=0.13u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcmp_source cmp_source 0 0.45
vcmp_drain cmp_drain 0 0.9
xcmp_load cmp_drain vbn_cmp cmp_source 0 sg13_lv_nmos w=32u l=0.5u ng=4 m=40 ad=2.9p as=4.3p pd=19u ps=28u
vbleed_drain bleed_drain 0 pwl(0 0 100n {vdd-0.25})
xbleed_load bleed_drain vbp_pre rail rail sg13_lv_pmos w=2u l=1u m=167 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* unit meters, each drain held at its own gate voltage as in the output diodes
epre pre_force 0 vbn_pre 0 1
vpre_meter pre_force pre_drain 0
xpre_unit pre_drain vbn_pre 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
etail tail_force 0 vbn_tail 0 1
vtail_meter tail_force tail_unit_drain 0
xtail_unit tail_unit_drain vbn_tail tail_unit_mid 0 sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtail_unit_low tail_unit_mid vbn_tail 0 0 sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
esum sum_force 0 vbp_sum 0 1
vsum_meter sum_unit_drain sum_force 0
xsum_unit sum_unit_drain vbp_sum rail rail sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u
ebleed bleed_force 0 vbp_pre 0 1
vbleed_meter bleed_unit_drain bleed_force 0
xbleed_unit bleed_unit_drain vbp_pre rail rail sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* iref from a copy of the master resistor held at its terminal voltages
* the copy must keep the size of xresistor in cells/bias.spice
eiref_top iref_force 0 xdut.top 0 1
eiref_bottom iref_bottom 0 xdut.bottom 0 1
viref_meter iref_force iref_top 0
xiref_copy iref_top iref_bottom 0 rppd w=1u l=38.7u

.control
save v(vdd) v(ready) v(vbp_cg) v(vbn_cmp) v(vbn_pre) v(vbp_pre) i(vsupply) i(vpre_meter) i(vbleed_meter) i(vtail_meter) i(vsum_meter) i(viref_meter)
tran 0.1n 2.6u 0 0.5n

* sample indices
let last = length(time) - 1
let full = v(vdd)[last]
let k = 0
while v(vdd)[k] < 0.9 * full
  let k = k + 1
end
let supplied = k
while time[k] < 1.45u
  let k = k + 1
end
let window = k
while time[k] < 1.55u
  let k = k + 1
end
let code15 = k
while time[k] < 1.60003u
  let k = k + 1
end
let step = k
while time[k] < 2.0u
  let k = k + 1
end
let settled = k
while time[k] < 2.05u
  let k = k + 1
end
let code31 = k
while time[k] < 2.55u
  let k = k + 1
end
let code0 = k

* unit currents against iref/4, and the constant-gm units in microamperes
let quarter = i(viref_meter) / 4
let pre_ua = 1e6 * i(vpre_meter)[code15]
let bleed_ua = 1e6 * i(vbleed_meter)[code15]
let pre_to_bleed = i(vpre_meter)[code15] / i(vbleed_meter)[code15]
let vbn_pre_v = v(vbn_pre)[code15]
let vbp_pre_v = v(vbp_pre)[code15]
let tail_unit = i(vtail_meter) / quarter
let sum_unit = i(vsum_meter) / quarter
let tail_k0 = tail_unit[code0]
let tail_k15 = tail_unit[code15]
let tail_k31 = tail_unit[code31]
let sum_k0 = sum_unit[code0]
let sum_k15 = sum_unit[code15]
let sum_k31 = sum_unit[code31]
let iref_ua = 4e6 * quarter[code15]
let vbp_cg_v = v(vbp_cg)[code15]
let vbn_cmp_v = v(vbn_cmp)[code15]

* supply current averaged over 100 ns at code 15
let charge = 0
let k = window
while k < code15
  let charge = charge + (time[k + 1] - time[k]) * (i(vsupply)[k] + i(vsupply)[k + 1]) / 2
  let k = k + 1
end
let supply_ua = -1e6 * charge / (time[code15] - time[window])

* ready, from the supply reaching 90 %
let ready_ns = 1e5
let k = supplied
while k <= last
  if v(ready)[k] > full / 2
    let ready_ns = (time[k] - time[supplied]) * 1e9
    break
  end
  let k = k + 1
end

* settling to 1 % of the unit current reached 400 ns after the step from 15 to 31
let k = settled
while k > step
  if abs(i(vtail_meter)[k] - i(vtail_meter)[settled]) > 0.01 * abs(i(vtail_meter)[settled])
    break
  end
  let k = k - 1
end
let trim_settle_ns = (time[k + 1] - 1.60003u) * 1e9
let k = settled
while k > step
  if abs(i(vsum_meter)[k] - i(vsum_meter)[settled]) > 0.01 * abs(i(vsum_meter)[settled])
    break
  end
  let k = k - 1
end
let sum_settle_ns = (time[k + 1] - 1.60003u) * 1e9

echo "pre_ua = $&pre_ua"
echo "bleed_ua = $&bleed_ua"
echo "pre_to_bleed = $&pre_to_bleed"
echo "vbn_pre_v = $&vbn_pre_v"
echo "vbp_pre_v = $&vbp_pre_v"
echo "tail_k0 = $&tail_k0"
echo "tail_k15 = $&tail_k15"
echo "tail_k31 = $&tail_k31"
echo "sum_k0 = $&sum_k0"
echo "sum_k15 = $&sum_k15"
echo "sum_k31 = $&sum_k31"
echo "iref_ua = $&iref_ua"
echo "vbp_cg_v = $&vbp_cg_v"
echo "vbn_cmp_v = $&vbn_cmp_v"
echo "ready_ns = $&ready_ns"
echo "trim_settle_ns = $&trim_settle_ns"
echo "sum_settle_ns = $&sum_settle_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
