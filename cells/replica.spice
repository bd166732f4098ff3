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
xpa outp rp src_a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb outn rn src_b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg src_a src_b vss rppd w=2.5u l=18.5u
xtla mid_a vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtua src_a vbn_tail mid_a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtlb mid_b vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtub src_b vbn_tail mid_b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* the pair's drains are the outputs, and the ratio loads of replica_comparator take them
* with no mirror between

* wiring
xcw_rp rp vss cparasitic c=5f
xcw_rn rn vss cparasitic c=5f
.ends replica
