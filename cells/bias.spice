.subckt bias t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd vss

* master resistor
xresistor top bottom vss rppd w=1u l=38.7u $ 10 kohm gives 40 uA from the 0.4 V span

* bottom loop
* each amplifier gate reaches its resistor end through a short poly link, so the stability bench can inject on either side of it
xbottom_line bottom bottom_sense vss rppd w=2u l=0.5u $ about 100 ohm, carries no dc current
xbottom_sense bottom_plus bottom_sense bottom_tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small gate keeps the load on t0 low
xbottom_ref bottom_minus t0 bottom_tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to the sense side
xbottom_tail bottom_tail vbn_master vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.85p as=0.85p pd=6.7u ps=6.7u $ four units, 2.6 uA
xbottom_plus_diode bottom_plus bottom_plus vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode loads on both inputs remove the systematic offset
xbottom_minus_diode bottom_minus bottom_minus vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched
xbottom_up vbn_cascode bottom_plus vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unity copy
xbottom_over bottom_return bottom_minus vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unity copy
xbottom_return_cascode bottom_return bottom_return bottom_return_mid vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ cascode units, so the return diode sits at the output drain voltage
xbottom_return_diode bottom_return_mid bottom_return_mid vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ two units
xbottom_down_cascode vbn_cascode bottom_return bottom_down vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ cascode units
xbottom_down bottom_down bottom_return_mid vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ two units
xbottom_comp vbn_cascode vss cap_cmim w=14u l=14u $ 0.3 pF dominant pole, 65 degrees at fast_cold
xmaster_cascode bottom vbn_cascode vbn_master vss sg13_lv_nmos w=62u l=0.5u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ cascode units at the unit density
xmaster vbn_master vbn_master vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ 62 units of iref/62 set the master diode voltage

* top loop
xtop_line top top_sense vss rppd w=2u l=0.5u $ about 100 ohm
xtop_sense top_plus top_sense top_tail vss sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel, high threshold leaves drain room at 1.0 V input
xtop_ref top_minus t64 top_tail vss sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the sense side
xtop_tail top_tail vbn_master vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.85p as=0.85p pd=6.7u ps=6.7u $ four units, 2.6 uA
xtop_plus_diode top_plus top_plus vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide and long for a small drop and little drain offset
xtop_minus_diode top_minus top_minus vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matched
xtop_up top_gate top_plus vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unity copy
xtop_over top_return top_minus vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unity copy
xtop_return_cascode top_return top_return top_return_mid vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ cascode units
xtop_return_diode top_return_mid top_return_mid vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ two units
xtop_down_cascode top_gate top_return top_down vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ cascode units
xtop_down top_down top_return_mid vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ two units
xtop_comp top_gate top cap_cmim w=17u l=17u $ 0.45 pF miller across the supply device, 62 degrees at fast_cold
xsupply top top_gate vdd vdd sg13_lv_pmos w=160u l=0.3u ng=16 ad=28.9p as=28.9p pd=175.78u ps=175.78u $ passes iref with 80 mV across it at 1.08 V, gate stays above 0.6 V

* pmos reference
xpmos_feed pmos_cascode vbn_master vss vss sg13_lv_nmos w=64u l=1u ng=64 ad=11.06p as=11.06p pd=87.14u ps=87.14u $ 64 units, 40 uA to slew the pmos line
xpmos_feed_cascode vbp_master vbn_cascode pmos_cascode vss sg13_lv_nmos w=64u l=0.5u ng=64 ad=11.06p as=11.06p pd=87.14u ps=87.14u $ holds the feed drain at the master diode voltage
xpmos_diode vbp_master vbp_master vdd vdd sg13_lv_pmos w=64u l=2u ng=64 ad=11.06p as=11.06p pd=87.14u ps=87.14u $ 64 pmos units of iref/62, long against drain bias
* while the latch is set a second feed and diode pair doubles the current that slews the pmos line, at the same ratio
xpmos_boost_feed boost_feed vbn_master vss vss sg13_lv_nmos w=64u l=1u ng=64 ad=11.06p as=11.06p pd=87.14u ps=87.14u $ 64 master units
xpmos_boost_switch vbp_master sense boost_feed vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ on while the latch is set
xpmos_boost_diode boost_drain vbp_master vdd vdd sg13_lv_pmos w=64u l=2u ng=64 ad=11.06p as=11.06p pd=87.14u ps=87.14u $ 64 pmos units
xpmos_boost_close vbp_master senseb boost_drain vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ on the drain side, so its drop leaves the ratio alone

* constant-gm reference
* the amplifier holds both pmos drains at one voltage, so the two branches carry equal currents at any supply
xgm_left gm_diode gm_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u $ four fingers of the pb shape, 10 uA
xgm_right gm_drain gm_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u $ matched
xgm_unit gm_diode gm_diode vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=4.08p as=4.08p pd=25.02u ps=25.02u $ within twice the preamp inputs' current density
xgm_wide gm_drain gm_diode gm_source vss sg13_lv_nmos w=128u l=0.5u ng=16 ad=23.1p as=23.1p pd=141.8u ps=141.8u $ eight units, ln 8 sets gm r
xgm_resistor gm_source vss vss rppd w=1u l=25u $ preamp load kind, 10 uA at typical

* level shift into the amplifier
xgm_diode_feed gm_diode_shift gm_gate vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one finger, 2.5 uA
xgm_drain_feed gm_drain_shift gm_gate vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched
xgm_diode_follower vss gm_diode gm_diode_shift gm_diode_shift sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ own well, lifts 0.25 v to the nmos pair's range
xgm_drain_follower vss gm_drain gm_drain_shift gm_drain_shift sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched

* amplifier
* the pair is degenerated so that it carries 10 uA for slewing at the crossover of a 2.5 uA pair, and its tails
* come from the master: self-biased tails starved while the miller cap pulled gm_drain up with the supply ramp
xgm_amp_plus_tail gm_amp_plus_source vbn_master vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.53p as=1.53p pd=12.06u ps=12.06u $ eight master units, 5 uA
xgm_amp_minus_tail gm_amp_minus_source vbn_master vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.53p as=1.53p pd=12.06u ps=12.06u $ matched
xgm_amp_plus gm_amp_mirror gm_drain_shift gm_amp_plus_source vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion
xgm_amp_minus gm_out gm_diode_shift gm_amp_minus_source vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched
xgm_amp_degeneration gm_amp_plus_source gm_amp_minus_source vss rppd w=1u l=165u $ 43 kohm
xgm_amp_diode gm_amp_mirror gm_amp_mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb at 5 uA
xgm_amp_load gm_out gm_amp_mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched
* the stability bench injects on either side of this link
xgm_line gm_out gm_gate vss rppd w=2u l=0.5u $ about 100 ohm
* the miller cap sits on the gate side of the link, so that the break opens every loop
xgm_comp gm_drain gm_zero cap_cmim w=14u l=14u $ 0.29 pf, crossover near 14 mhz at fast_cold
xgm_zero gm_zero gm_gate vss rppd w=1u l=190u $ 48 kohm, the zero a little below the crossover

* constant-gm start-up and hold
* a copy of the reference current works against two master units, and while the reference is dead also against
* the leak; the leak drops out once the copy wins, which gives the hold node its hysteresis
xgm_sense_feed gm_hold gm_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ two fingers, 5 uA
xgm_sense_master gm_hold vbn_master vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ two master units, 1.3 uA
xgm_sense_leak gm_hold gm_kick vss vss sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about 1 uA, holds the node low before the master runs
xgm_kick_inv_n gm_kick gm_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xgm_kick_inv_p gm_kick gm_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xgm_ok_inv_n gm_ok gm_kick vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xgm_ok_inv_p gm_ok gm_kick vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
* the kick feeds the unit diode, so the amplifier itself pulls the pmos gates down and never has to slew back
xgm_kick gm_diode gm_hold vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, off once the copy wins

* vbn_pre
xpre_feed vbn_pre gm_gate vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=5.78p as=5.78p pd=39.78u ps=39.78u $ four reference branches, 40 uA
xpre_diode1 vbn_pre vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ n1 at 10 uA
xpre_diode2 vbn_pre vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ n1
xpre_diode3 vbn_pre vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ n1
xpre_diode4 vbn_pre vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ n1

* vbp_pre
* the sink's cascode takes its gate from the level shift, which puts the sink drain near gm_diode
xbleed_sink bleed_mid gm_diode vss vss sg13_lv_nmos w=46.5u l=0.5u ng=6 ad=11.1p as=11.1p pd=61.6u ps=61.6u $ three times the unit side less 3 %, for the drain shift under the cascode
xbleed_cascode vbp_pre gm_diode_shift bleed_mid vss sg13_lv_nmos w=12u l=0.5u ad=2.04p as=2.72p pd=14.7u ps=19.4u ng=3 $ three fingers, vgs matched to the follower's lift
xbleed_diode1 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb at 5 uA, six of them so vbp_pre settles with the rest
xbleed_diode2 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb
xbleed_diode3 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb
xbleed_diode4 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb
xbleed_diode5 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb
xbleed_diode6 vbp_pre vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pb

* vbp_cg replica
xcg_resistor vdd cg_source vss rppd w=1u l=28.7u $ 0.75 of the master resistor with its heads, 0.3 V keeps the summing sources saturated
xcg_diode vbp_cg vbp_cg cg_source vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ pcg
xcg_sink vbp_cg vbn_master vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ iref, no room for a cascode at 1.08 V

* vbn_cmp replica
xcmp_feed vbn_cmp vbp_master vdd vdd sg13_lv_pmos w=62u l=2u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ iref
xcmp_gate vbn_cmp vbn_cmp cmp_diode vss sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=2.18p as=4.35p pd=13.9u ps=27.8u $ 0.4 of the comparator input device, for its density at 100 uA
xcmp_diode cmp_diode cmp_diode vss vss sg13_lv_nmos w=3.2u l=0.4u ad=1.09p as=1.09p pd=7.08u ps=7.08u $ 1.6 nm2 units, the density of the mirror diode at 100 uA

* trim receivers
xtrim0_inv_n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim0_inv_p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim0_buf_n trim0_buf trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim0_buf_p trim0_buf trim0b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim1_inv_n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim1_inv_p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim1_buf_n trim1_buf trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim1_buf_p trim1_buf trim1b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim2_inv_n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim2_inv_p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim2_buf_n trim2_buf trim2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim2_buf_p trim2_buf trim2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim3_inv_n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim3_inv_p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim3_buf_n trim3_buf trim3b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim3_buf_p trim3_buf trim3b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim4_inv_n trim4b trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim4_inv_p trim4b trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xtrim4_buf_n trim4_buf trim4b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xtrim4_buf_p trim4_buf trim4b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter

* trim reference
* the master current less the share of a master copy that a weak-inversion pair passes across the
* 50 mV ladder step from t_m8 to t0. The share grows with temperature as exp(-dv / n ut), so both dacs
* fall with temperature as the fold pairs' overdrive and the preamps' compression widen the linear
* range, and a code found at one temperature holds at another. The line scales with the master, so a
* master that is still settling moves it no more than it moves the master
xshare_tail share_tail vbn_master vss vss sg13_lv_nmos w=31u l=1u ng=31 ad=5.36p as=5.36p pd=42.2u ps=42.2u $ 31 master units, iref/2
xshare_filter_low t_m8 share_gate_low vss rppd w=1u l=80u $ 21 kohm between the tap and the pair's 0.8 pF of gate, which on the tap itself stopped transients (design notes)
xshare_low share_drain share_gate_low share_tail vss sg13_lv_nmos w=80u l=1u ng=8 ad=13.6p as=13.6p pd=96u ps=96u $ weak inversion, so the split follows exp(dv / n ut); 80 um2 for a pair offset near 0.6 mV
xshare_filter_high t0 share_gate_high vss rppd w=1u l=80u $ matched
xshare_high share_dump share_gate_high share_tail vss sg13_lv_nmos w=80u l=1u ng=8 ad=13.6p as=13.6p pd=96u ps=96u $ matched
xshare_dump share_dump share_dump vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=5.44p as=5.44p pd=37.12u ps=37.12u $ the large side into a like diode, so both drains sit alike and the split follows dv alone
xshare_diode share_drain share_drain vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ two pb units take the small side
xtrim_share vbp_trim share_drain vdd vdd sg13_lv_pmos w=22u l=1u ng=11 ad=3.74p as=3.74p pd=25.52u ps=25.52u $ 5.5 times the small side
xtrim_sink trim_cascode vbn_master vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ 62 master units, iref
xtrim_sink_cascode vbp_trim vbn_cascode trim_cascode vss sg13_lv_nmos w=62u l=0.5u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ holds the sink drains at the master diode voltage
xtrim_diode vbp_trim vbp_trim vdd vdd sg13_lv_pmos w=27u l=2u ng=27 ad=4.66p as=4.66p pd=36.77u ps=36.77u $ 27 pmos units carry what is left, near iref/62 a unit at 27 C
* while the start-up latch is set the trim line is held at the boosted master line, so it
* comes up with it and has only its last few tens of millivolts to settle alone
xtrim_preset vbp_trim senseb vbp_master vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u $ off once the latch flips

* dac cascode bias and nmos trim line
* the dac cascodes get their own gate bias so that switching charge stays off the master loop
xdac_feed dac_cascode vbp_trim vdd vdd sg13_lv_pmos w=62u l=2u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ 62 trim units
xdac_cascode_diode dac_cascode dac_cascode vbn_trim vss sg13_lv_nmos w=62u l=0.5u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ cascode units, which also hold the feed drains near the pmos diode voltage
xdac_base_diode vbn_trim vbn_trim vss vss sg13_lv_nmos w=62u l=1u ng=62 ad=10.71p as=10.71p pd=84.42u ps=84.42u $ trim units, so the dac drains sit at their own diode voltage
xdac_cap dac_cascode vss cap_cmim w=18u l=18u $ 0.5 pF holds the bias while drains switch

* vbp_sum dac
* unused bits are steered into a dump diode rather than cut off, so no unit drain ever collapses
xsum_diode1 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1 at f(k) times a quarter of the trim current, twelve of them for the 296 p1 gates of the folders and coarse pairs
xsum_diode2 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode3 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode4 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode5 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode6 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode7 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode8 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode9 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode10 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode11 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_diode12 vbp_sum vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ p1
xsum_dump_diode sum_dump sum_dump vdd vdd sg13_lv_pmos w=96u l=1u ng=12 ad=9.52p as=9.52p pd=60.76u ps=60.76u $ twelve p1, keeps a steered drain near vbp_sum
xsum_base sum_source vbn_trim vss vss sg13_lv_nmos w=93u l=1u ng=93 ad=16.15p as=16.15p pd=127.3u ps=127.3u $ 93 units, 0.75 of the doubled dac current
xsum_base_cascode vbp_sum dac_cascode sum_source vss sg13_lv_nmos w=93u l=0.5u ng=93 ad=16.15p as=16.15p pd=127.3u ps=127.3u $ cascode units
xsum_unit0 sum_source0 vbn_trim vss vss sg13_lv_nmos w=6u l=1u ng=6 ad=1.36p as=1.36p pd=10.72u ps=10.72u $ 6 units, bit 0
xsum_cascode0 sum_drain0 dac_cascode sum_source0 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.36p as=1.36p pd=10.72u ps=10.72u $ cascode units
xsum_on0 vbp_sum trim0_buf sum_drain0 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ longer channel for a low threshold, its source sits near 0.5 V
xsum_off0 sum_dump trim0b sum_drain0 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xsum_unit1 sum_source1 vbn_trim vss vss sg13_lv_nmos w=12u l=1u ng=12 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 12 units, bit 1
xsum_cascode1 sum_drain1 dac_cascode sum_source1 vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ cascode units
xsum_on1 vbp_sum trim1_buf sum_drain1 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ as bit 0
xsum_off1 sum_dump trim1b sum_drain1 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xsum_unit2 sum_source2 vbn_trim vss vss sg13_lv_nmos w=24u l=1u ng=24 ad=4.42p as=4.42p pd=34.84u ps=34.84u $ 24 units, bit 2
xsum_cascode2 sum_drain2 dac_cascode sum_source2 vss sg13_lv_nmos w=24u l=0.5u ng=24 ad=4.42p as=4.42p pd=34.84u ps=34.84u $ cascode units
xsum_on2 vbp_sum trim2_buf sum_drain2 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ as bit 0
xsum_off2 sum_dump trim2b sum_drain2 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xsum_unit3 sum_source3 vbn_trim vss vss sg13_lv_nmos w=48u l=1u ng=48 ad=8.5p as=8.5p pd=67u ps=67u $ 48 units, bit 3
xsum_cascode3 sum_drain3 dac_cascode sum_source3 vss sg13_lv_nmos w=48u l=0.5u ng=48 ad=8.5p as=8.5p pd=67u ps=67u $ cascode units
xsum_on3 vbp_sum trim3_buf sum_drain3 vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=13.36u ps=13.36u $ sized with the bit current
xsum_off3 sum_dump trim3b sum_drain3 vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=13.36u ps=13.36u $ matched
xsum_unit4 sum_source4 vbn_trim vss vss sg13_lv_nmos w=96u l=1u ng=96 ad=16.66p as=16.66p pd=131.32u ps=131.32u $ 96 units, bit 4
xsum_cascode4 sum_drain4 dac_cascode sum_source4 vss sg13_lv_nmos w=96u l=0.5u ng=96 ad=16.66p as=16.66p pd=131.32u ps=131.32u $ cascode units
xsum_on4 vbp_sum trim4_buf sum_drain4 vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=25.36u ps=25.36u $ sized with the bit current
xsum_off4 sum_dump trim4b sum_drain4 vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=25.36u ps=25.36u $ matched

* vbn_tail dac
xtail_diode1 vbn_tail vbn_tail tail_mid1 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt at f(k) times a quarter of the trim current, a self-cascode like the folder tails; eight for the 226 nt gates
xtail_diode1_low tail_mid1 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode2 vbn_tail vbn_tail tail_mid2 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode2_low tail_mid2 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode3 vbn_tail vbn_tail tail_mid3 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode3_low tail_mid3 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode4 vbn_tail vbn_tail tail_mid4 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode4_low tail_mid4 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode5 vbn_tail vbn_tail tail_mid5 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode5_low tail_mid5 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode6 vbn_tail vbn_tail tail_mid6 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode6_low tail_mid6 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode7 vbn_tail vbn_tail tail_mid7 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode7_low tail_mid7 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_diode8 vbn_tail vbn_tail tail_mid8 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xtail_diode8_low tail_mid8 vbn_tail vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtail_dump_diode tail_dump tail_dump tail_dump_mid vss sg13_lv_nmos w=64u l=0.3u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u $ eight nt, keeps a steered drain near vbn_tail
xtail_dump_low tail_dump_mid tail_dump vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.44p as=1.44p pd=16.72u ps=16.72u
xtail_base vbn_tail vbp_trim vdd vdd sg13_lv_pmos w=62u l=2u ng=62 ad=10.88p as=10.88p pd=85.76u ps=85.76u $ 62 trim units
xtail_unit0 tail_drain0 vbp_trim vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 4 pmos units, bit 0
xtail_on0 vbn_tail trim0b tail_drain0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xtail_off0 tail_dump trim0_buf tail_drain0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xtail_unit1 tail_drain1 vbp_trim vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.7p as=1.7p pd=13.4u ps=13.4u $ 8 pmos units, bit 1
xtail_on1 vbn_tail trim1b tail_drain1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xtail_off1 tail_dump trim1_buf tail_drain1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xtail_unit2 tail_drain2 vbp_trim vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=3.06p as=3.06p pd=24.12u ps=24.12u $ 16 pmos units, bit 2
xtail_on2 vbn_tail trim2b tail_drain2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xtail_off2 tail_dump trim2_buf tail_drain2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xtail_unit3 tail_drain3 vbp_trim vdd vdd sg13_lv_pmos w=32u l=2u ng=32 ad=5.78p as=5.78p pd=45.56u ps=45.56u $ 32 pmos units, bit 3
xtail_on3 vbn_tail trim3b tail_drain3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=9.36u ps=9.36u $ sized with the bit current
xtail_off3 tail_dump trim3_buf tail_drain3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=9.36u ps=9.36u $ matched
xtail_unit4 tail_drain4 vbp_trim vdd vdd sg13_lv_pmos w=64u l=2u ng=64 ad=11.22p as=11.22p pd=88.44u ps=88.44u $ 64 pmos units, bit 4
xtail_on4 vbn_tail trim4b tail_drain4 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.36u ps=17.36u $ sized with the bit current
xtail_off4 tail_dump trim4_buf tail_drain4 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.36u ps=17.36u $ matched

* start-up
* the cap sets the latch while vdd ramps, and the kicks then give every amplifier a tail current;
* once the ready comparator sees 0.85 iref the latch flips and the whole circuit draws nothing
xsense_top sense top sense_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ conducts only once top is up
xsense_ready sense_mid ready_compare vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong against the hold device
xsense_hold sense senseb vdd vdd sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, holds the latch against leakage only
xsense_cap vdd sense cap_cmim w=6u l=6u $ 54 fF against about 5 fF of gates and drains
xsense_inv_n senseb sense vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xsense_inv_p senseb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xkick_bottom bottom_tail sense vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ below 1 uA, more would upset the amplifier headroom
xkick_top top_tail sense vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ below 1 uA
xkick_ready ready_tail sense vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ below 1 uA

* ready
xready_feed replica vbp_master vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.53p as=1.53p pd=12.06u ps=12.06u $ eight pmos units, iref/7.75
xready_resistor replica vss vss rppd w=1u l=530u $ 13.7 master resistors, so 0.85 iref brings the replica to t0
xready_rep ready_mirror replica ready_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ short channel for tail room at 0.6 V input
xready_ref ready_compare t0 ready_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched
xready_load_diode ready_mirror ready_mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long load for gain
xready_load ready_compare ready_mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched
xready_tail ready_tail vbn_master vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.85p as=0.85p pd=6.7u ps=6.7u $ four units, 2.6 uA

* supply rate
* the cap current of a rising supply is mirrored against one pmos unit, so rate_out stays low while vdd rises
* faster than about 0.65 V/us. The diode current decays as n Ut C / t, so rate_out clears 45 to 80 ns after a
* 1 us ramp ends and 75 to 145 ns after a 100 ns one
xrate_cap vdd rate cap_cmim w=18u l=18u $ 0.49 pF, 0.33 uA at 0.65 V/us
xrate_diode rate rate vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ wide, so it stays in weak inversion and lets go fast
xrate_mirror rate_out rate vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ twice the diode, trips at half the pmos unit
xrate_source rate_out vbp_master vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one pmos unit, iref/62
xrate_release rate rate_out vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pulls the diode off once rate_out starts to rise, so it snaps

* hold, while the supply rises and until ready has risen once
* ready feeds back, so that a supply step after ready has risen cannot drop it
xhold_nor_p1 hold_mid rate_out vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xhold_nor_p2 hold ready hold_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xhold_nor_n1 hold rate_out vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum gate
xhold_nor_n2 hold ready vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum gate
xhold_inv_n steady hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xhold_inv_p steady hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter

* settling delay
* the latch flips at 0.85 iref, while the pmos line still moves; the sink copies the comparator diode, which sits
* at the end of that line and carries no trim, so the delay (about 30 ns at slow_cold) does not stretch at code 0
xdelay_reset ready_delay senseb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, recharges while the latch is set
xdelay_switch ready_delay senseb delay_source vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
xdelay_sink delay_source cmp_diode vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a copy of the comparator diode at the end of the pmos line
xdelay_cap ready_delay vss cap_cmim w=11.5u l=11.5u $ 0.2 pF
xdelay_inv_n settled ready_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xdelay_inv_p settled ready_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter

* ready gate
xready_nand_p1 readyb ready_compare vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_p2 readyb settled vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_p3 readyb gm_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_p4 readyb steady vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_n1 readyb ready_compare ready_stack vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_n2 ready_stack settled ready_stack_low vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_n3 ready_stack_low gm_ok ready_stack_base vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_nand_n4 ready_stack_base steady vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum gate
xready_inv_n ready readyb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the synchroniser input
xready_inv_p ready readyb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the synchroniser input

* wiring
xwire_top top vss cparasitic c=5f
xwire_bottom bottom vss cparasitic c=5f
xwire_master vbn_master vss cparasitic c=20f
xwire_pmos vbp_master vss cparasitic c=20f
xwire_cascode vbn_cascode vss cparasitic c=10f
xwire_dac dac_cascode vss cparasitic c=10f
xwire_trim vbp_trim vss cparasitic c=20f
xwire_trim_base vbn_trim vss cparasitic c=20f
xwire_gm gm_gate vss cparasitic c=20f
.ends bias
