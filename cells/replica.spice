.subckt replica in40 in24 ref32 vbn_pre vbp_pre vbn_tail outp outn vdd vss

* preamp copy at n = 32: taps 40 and 24 put vd at +100 mV, half the fold spacing
xma_in  rn in40  tail_a vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xma_ref rp ref32 tail_a vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xmb_in  rp in24  tail_b vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xmb_ref rn ref32 tail_b vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xta tail_a vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xtb tail_b vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xbp rp vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xbn rn vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xrp vdd rp vss rppd w=1u l=34u
xrn vdd rn vss rppd w=1u l=34u

* fold pair as in the folders
xpa da rp src_a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb db rn src_b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg src_a src_b vss rppd w=2.5u l=17u
xtla mid_a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtua src_a vbn_tail mid_a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtlb mid_b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtub src_b vbn_tail mid_b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* ratio of 38 to 40: x carries i(a), y carries 0.95 (i(a) + i(b)), the pair's whole tail,
* so the comparison does not depend on the tail current itself
xla da da vdd vdd sg13_lv_pmos w=2u l=0.3u m=40 ad=0.36p as=0.36p pd=4.36u ps=4.36u $ forty units of about 1.25 ua, so the pair drain sits about 0.4 v below vdd
xlb db db vdd vdd sg13_lv_pmos w=2u l=0.3u m=40 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xxa x da vdd vdd sg13_lv_pmos w=2u l=0.3u m=40 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xya y da vdd vdd sg13_lv_pmos w=2u l=0.3u m=38 ad=0.36p as=0.36p pd=4.36u ps=4.36u $ copies made with m share one mismatch draw, so the 38 to 40 ratio is exact in a sample
xyb y db vdd vdd sg13_lv_pmos w=2u l=0.3u m=38 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* output mirrors into the comparator, four nm2 units a side as in the interpolator diode
xnx x x vss vss sg13_lv_nmos w=2u l=0.4u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xny y y vss vss sg13_lv_nmos w=2u l=0.4u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xqx outp x vss vss sg13_lv_nmos w=2u l=0.4u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xqy outn y vss vss sg13_lv_nmos w=2u l=0.4u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* wiring
xcw_rp rp vss cparasitic c=5f
xcw_rn rn vss cparasitic c=5f
xcw_x x vss cparasitic c=5f
xcw_y y vss cparasitic c=5f
xcw_op outp vss cparasitic c=10f
xcw_on outn vss cparasitic c=10f
.ends replica
