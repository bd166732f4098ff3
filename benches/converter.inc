* whole converter with its logic, shared by the ramp and sine decks

* supply from 0 over 100 ns, so the run starts from a trivial operating point and the bias
* starts by itself; references from the bench, standing
vdd vdd 0 pwl(0 0 100n {vdd})
vrt vrt 0 1.05
vrb vrb 0 0.55

* clock through 50 ohm, 50 ps edges: high tracks, the falling edge samples
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* reset from the bench, released at 20 ns
vreset reset_source 0 pwl(0 0 20n 0 20.05n {vdd})

* input through 50 ohm a side
rinp inp_source vinp 50
rinn inn_source vinn 50

xadc vinp vinn clk vrt vrb trim4 trim3 trim2 trim1 trim0 done ready dclk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 k0 k1 k2 k3 rep vdd 0 bilfold

* logic in icarus through 10 ps bridges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bilfold_cosim.vvp"]
abridge_in [dclk reset_source ready rep k0 k1 k2 k3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15]
+ [d_clk d_reset d_ready d_rep d_k0 d_k1 d_k2 d_k3 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15] to_logic
alogic [d_clk d_reset d_ready d_rep d_k0 d_k1 d_k2 d_k3 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15]
+ [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_over d_under d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_done] logic
abridge_out [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_over d_under d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_done]
+ [q0 q1 q2 q3 q4 q5 over under trim0 trim1 trim2 trim3 trim4 done] to_analog
