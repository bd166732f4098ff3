.subckt folder in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n vbn_tail vbp_sum vbp_cg
+ own4p own4n own3p own3n own2p own2n own1p own1n prev1p prev1n prev2p prev2n prev3p prev3n vdd vss

* pair 0, sign +
* a pair of positive sign pulls from sum_n when its p input is high, so after the
* common-gate inversion own p - own n rises through its crossing
xpa0 sum_n in0p src0a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u $ 3 ua/um, near the first cut, while the preamp sees a small gate
xpb0 sum_p in0n src0b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg0 src0a src0b vss rppd w=2.5u l=18.5u $ it x rdeg of the first cut plus 9%, which centres the trim code
* split tail of five nt units a side, so no dc drop across rdeg
xtl0a mid0a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu0a src0a vbn_tail mid0a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtl0b mid0b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu0b src0b vbn_tail mid0b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pair 1, sign -
xpa1 sum_p in1p src1a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb1 sum_n in1n src1b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg1 src1a src1b vss rppd w=2.5u l=18.5u
xtl1a mid1a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu1a src1a vbn_tail mid1a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtl1b mid1b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu1b src1b vbn_tail mid1b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pair 2, sign +
xpa2 sum_n in2p src2a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb2 sum_p in2n src2b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg2 src2a src2b vss rppd w=2.5u l=18.5u
xtl2a mid2a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu2a src2a vbn_tail mid2a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtl2b mid2b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu2b src2b vbn_tail mid2b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pair 3, sign -
xpa3 sum_p in3p src3a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb3 sum_n in3n src3b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg3 src3a src3b vss rppd w=2.5u l=18.5u
xtl3a mid3a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu3a src3a vbn_tail mid3a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtl3b mid3b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu3b src3b vbn_tail mid3b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pair 4, sign +
xpa4 sum_n in4p src4a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb4 sum_p in4n src4b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg4 src4a src4b vss rppd w=2.5u l=18.5u
xtl4a mid4a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu4a src4a vbn_tail mid4a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtl4b mid4b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu4b src4b vbn_tail mid4b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* summing sources, 35 p1 units for 3.5 it
xsump sum_p vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u m=35 ad=0.72p as=1.44p pd=8.2u ps=16.36u $ drains shared by unit pairs
xsumn sum_n vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u m=35 ad=0.72p as=1.44p pd=8.2u ps=16.36u

* common-gate buffers
xcgp dio_p vbp_cg sum_p vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=1.8p as=3.6p pd=10.36u ps=20.72u $ 2.5 times the bias's pcg replica for 2.5 times its current
xcgn dio_n vbp_cg sum_n vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=1.8p as=3.6p pd=10.36u ps=20.72u

* interpolator mirror p, unit nm2, every unit its own instance
xdp1 dio_p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdp2 dio_p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdp3 dio_p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdp4 dio_p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4p1 own4p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4p2 own4p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4p3 own4p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4p4 own4p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3p1 own3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3p2 own3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3p3 own3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown2p1 own2p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown2p2 own2p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown1p1 own1p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev1p1 prev1p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev2p1 prev2p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev2p2 prev2p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3p1 prev3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3p2 prev3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3p3 prev3p dio_p vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* interpolator mirror n, unit nm2, every unit its own instance
xdn1 dio_n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdn2 dio_n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdn3 dio_n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xdn4 dio_n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4n1 own4n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4n2 own4n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4n3 own4n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown4n4 own4n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3n1 own3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3n2 own3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown3n3 own3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown2n1 own2n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown2n2 own2n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xown1n1 own1n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev1n1 prev1n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev2n1 prev2n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev2n2 prev2n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3n1 prev3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3n2 prev3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xprev3n3 prev3n dio_n vss vss sg13_lv_nmos w=2u l=0.4u ad=0.36p as=0.36p pd=4.36u ps=4.36u

.ends folder
