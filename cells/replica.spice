.subckt replica in40 in24 ref32 vbn_pre vbp_pre vbp_trim trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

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

* the replica's own tail line: a half-scale copy of the bias's vbn_tail dac on the same
* vbp_trim units, so that the folders' load on vbn_tail, whose summing nodes pull that line
* up for tens of ns after each trim step, stays off the line that the search reads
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
xline_diode1 tail_line tail_line line_mid1 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt as in the bias, four at the bias's current density
xline_diode1_low line_mid1 tail_line vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xline_diode2 tail_line tail_line line_mid2 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xline_diode2_low line_mid2 tail_line vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xline_diode3 tail_line tail_line line_mid3 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xline_diode3_low line_mid3 tail_line vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xline_diode4 tail_line tail_line line_mid4 vss sg13_lv_nmos w=8u l=0.3u ad=1.44p as=1.44p pd=16.36u ps=16.36u $ nt
xline_diode4_low line_mid4 tail_line vss vss sg13_lv_nmos w=1u l=1u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xline_dump_diode line_dump line_dump line_dump_mid vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u $ four nt, keeps a steered drain near tail_line
xline_dump_low line_dump_mid line_dump vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.72p as=0.72p pd=8.36u ps=8.36u
xline_base tail_line vbp_trim vdd vdd sg13_lv_pmos w=31u l=2u ng=31 ad=5.44p as=5.44p pd=42.88u ps=42.88u $ 31 trim units, half the bias's 62
xline_unit0 line_drain0 vbp_trim vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u $ 2 pmos units, bit 0
xline_on0 tail_line trim0b line_drain0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xline_off0 line_dump trim0_buf line_drain0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xline_unit1 line_drain1 vbp_trim vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 4 pmos units, bit 1
xline_on1 tail_line trim1b line_drain1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xline_off1 line_dump trim1_buf line_drain1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xline_unit2 line_drain2 vbp_trim vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.70p as=1.70p pd=13.40u ps=13.40u $ 8 pmos units, bit 2
xline_on2 tail_line trim2b line_drain2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xline_off2 line_dump trim2_buf line_drain2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xline_unit3 line_drain3 vbp_trim vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=3.06p as=3.06p pd=24.12u ps=24.12u $ 16 pmos units, bit 3
xline_on3 tail_line trim3b line_drain3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ switch sized with the bit current
xline_off3 line_dump trim3_buf line_drain3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=5.36u ps=5.36u $ matched
xline_unit4 line_drain4 vbp_trim vdd vdd sg13_lv_pmos w=32u l=2u ng=32 ad=5.78p as=5.78p pd=45.56u ps=45.56u $ 32 pmos units, bit 4
xline_on4 tail_line trim4b line_drain4 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=9.36u ps=9.36u $ switch sized with the bit current
xline_off4 line_dump trim4_buf line_drain4 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=9.36u ps=9.36u $ matched

* fold pair as in the folders
xpa outp rp src_a vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xpb outn rn src_b vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xrdeg src_a src_b vss rppd w=2.5u l=18.5u
xtla mid_a tail_line vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtua src_a tail_line mid_a vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xtlb mid_b tail_line vss vss sg13_lv_nmos w=1u l=1u m=5 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtub src_b tail_line mid_b vss sg13_lv_nmos w=8u l=0.3u m=5 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* the pair's drains are the outputs, and the ratio loads of replica_comparator take them
* with no mirror between

* wiring
xcw_rp rp vss cparasitic c=5f
xcw_rn rn vss cparasitic c=5f
xcw_line tail_line vss cparasitic c=5f
.ends replica
