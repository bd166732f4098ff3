replica block: the pair's ratio and the comparison against the trim code, settling, offset and supply current

* supply and references ramp over 100 ns, and the bias settles by 400 ns
* the replica and its comparator have their own supply meter
vdd vdd 0 pwl(0 0 100n {vdd})
vmeter_supply vdd vdd_replica 0
vrt vrt 0 pwl(0 0 100n 1.05)
vrb vrb 0 pwl(0 0 100n 0.55)
xladder vrt vrb t_m8 t_m4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 vdd 0 reference_ladder
xbias t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias

* clock from a 50 ohm source
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock clk ready track bottom strobe dclk vdd 0 clock_generator

* trim code 0 to 31, one code every 40 ns from 402.5 ns, then code 16 from 1682.5 ns.
* Codes change at falling clock edges as the search changes them, so the decision read
* 24 ns after a change comes from the same strobe as the search's
vtrim0 trim0 0 pulse(0 {vdd} 442.5n 50p 50p 39.9n 80n 16)
vtrim1 trim1 0 pulse(0 {vdd} 482.5n 50p 50p 79.9n 160n 8)
vtrim2 trim2 0 pulse(0 {vdd} 562.5n 50p 50p 159.9n 320n 4)
vtrim3 trim3 0 pulse(0 {vdd} 722.5n 50p 50p 319.9n 640n 2)
vtrim4 trim4 0 pwl(0 0 1042.5n 0 1042.55n {vdd})

* the replica into its comparator through ammeters
* from 1.8 us a current ramp at inn, -5 to 5 uA over 1 us, finds the compare stage's offset
xdut t40 t24 t32 vbn_pre vbp_pre vbp_trim trim4 trim3 trim2 trim1 trim0 outp outn vdd_replica 0 replica
vmeter_a cmp_p outp 0
vmeter_b cmp_n outn 0
iinject cmp_n 0 pwl(0 0 1.78u 0 1.8u -5u 2.8u 5u)
xcmp cmp_p cmp_n strobe 0 vbn_pre out outb vdd_replica 0 replica_comparator

.control
save v(vdd) v(out) v(cmp_p) v(cmp_n) i(vmeter_a) i(vmeter_b) i(vmeter_supply)
tran 0.1n 2.8u
let half = vecmax(v(vdd)) / 2

* one sample a code of the settled currents and inputs, and of the search's decision.
* The inputs are read just before a strobe, because the latch's kickback leaves a few mV on
* inn, whose 32 kohm load recovers more slowly than the 1.7 kohm of inp
let ratio_error = vector(32)
let input = vector(32)
let decision = vector(32)
let spread = v(cmp_n) - v(cmp_p)
let code = 0
repeat 32
  let start = 402.5n + code * 40n
  let settled = (time ge start + 37n) and (time le start + 37.4n)
  let window = (time ge start + 23.5n) and (time le start + 24.5n)
  let ratio_error[code] = mean((0.05 * i(vmeter_a) - 0.95 * i(vmeter_b)) * settled) / mean(settled)
  let input[code] = mean(spread * settled) / mean(settled)
  let decision[code] = mean(v(out) * window) / mean(window)
  let code = code + 1
end

* offset from the injection ramp, read before the strobe that made the last fall of the output
meas tran offset_time when v(out)=$&half fall=last from=1.8u
let offset_strobe = floor(offset_time / 5n) * 5n
let offset_window = (time ge offset_strobe - 0.4n) and (time le offset_strobe)
let offset = mean(spread * offset_window) / mean(offset_window)

* codes where the pair's ratio reaches 0.95, where the inputs reach the offset, and where the
* strobed decision first reads below
let target = -1
let comparison = -1
let first_below = -1
let code = 0
repeat 31
  if (ratio_error[code] > 0) & (ratio_error[code + 1] <= 0)
    let target = code + ratio_error[code] / (ratio_error[code] - ratio_error[code + 1])
  end
  let upper = input[code] - offset
  let lower = input[code + 1] - offset
  if (upper > 0) & (lower <= 0)
    let comparison = code + upper / (upper - lower)
  end
  if (first_below < 0) & (decision[code] > half) & (decision[code + 1] < half)
    let first_below = code + 1
  end
  let code = code + 1
end
let per_code = (input[0] - input[31]) / 31
if (target >= 0) & (target < 31)
  let lower_code = floor(target)
  let per_code = input[lower_code] - input[lower_code + 1]
end

* settling after the step from code 31 to 16, read where the search reads it
let early = (time ge 1705n) and (time le 1706n)
let late = (time ge 1776n) and (time le 1777n)
let settle_error = abs(mean(spread * early) / mean(early) - mean(spread * late) / mean(late)) / per_code

let hold = (time ge 1740n) and (time le 1775n)
let supply = mean(i(vmeter_supply) * hold) / mean(hold)

echo "target_code = $&target"
echo "comparison_code = $&comparison"
let comparison_error = comparison - target
echo "comparison_error_code = $&comparison_error"
echo "decision_code = $&first_below"
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"
let per_code_mv = per_code * 1e3
echo "input_per_code_mv = $&per_code_mv"
echo "settle_error_code = $&settle_error"
let supply_ua = supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
