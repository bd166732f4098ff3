.subckt preamp inp inn refp refn outp outn vbn_pre vbp_pre vdd vss

* sub-pair a, input against tap n
* 16 um2 a device for the crossing's random offset, weak inversion for gm per ua
xma_in  outn inp  tail_a vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xma_ref outp refp tail_a vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u

* sub-pair b, input against tap 64 - n
xmb_in  outp inn  tail_b vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u
xmb_ref outn refn tail_b vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=2.9p as=4.3p pd=19u ps=28u

* tails, four n1 units each for ip = 40 ua
xta tail_a vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u $ tail mismatch only scales the gain, so one draw serves
xtb tail_b vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* bleed sources, four pb units a side
* they carry half of each load's share of ip, so the load drop stays near 0.2 v while the
* constant-gm current rises with temperature
xbp outp vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xbn outn vbp_pre vdd vdd sg13_lv_pmos w=2u l=1u m=4 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* loads of about 8.8 kohm, gm rl near 3
xrp vdd outp vss rppd w=1u l=34u
xrn vdd outn vss rppd w=1u l=34u

* wiring
xcw_a tail_a vss cparasitic c=3f
xcw_b tail_b vss cparasitic c=3f
.ends preamp
