.subckt coarse_pair inp inn vbn_tail vbp_sum outp outn vdd vss

* pair, undegenerated: the coarse decision only needs a sign
xma da inp src vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u $ the fold pair's size, so the preamp sees the same load
xmb db inn src vss sg13_lv_nmos w=16u l=0.3u ng=2 ad=1.4p as=2.9p pd=9u ps=18u

* tail of 0.4 it, four nt units
xtl mid vbn_tail vss vss sg13_lv_nmos w=1u l=1u m=4 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xtu src vbn_tail mid vss sg13_lv_nmos w=8u l=0.3u m=4 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pmos diode loads and their copies
xla da da vdd vdd sg13_lv_pmos w=8u l=0.3u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u $ a low vsg keeps the pair out of triode at 1.08 v
xlb db db vdd vdd sg13_lv_pmos w=8u l=0.3u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xca ya da vdd vdd sg13_lv_pmos w=8u l=0.3u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xcb yb db vdd vdd sg13_lv_pmos w=8u l=0.3u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* pedestal of 0.2 it a side, two p1 units, so each copy spans 0.5 to 1.5 times 0.4 it
xoa ya vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u
xob yb vbp_sum vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=1.44p as=1.44p pd=16.36u ps=16.36u

* output mirrors of 2 to 5 nm2 units
* the pair runs at 0.4 it to save power and the mirror scales its outputs up to a fine
* signal's current, so the comparator input sits where it does for a fine signal
xna ya ya vss vss sg13_lv_nmos w=2u l=0.4u m=2 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xnb yb yb vss vss sg13_lv_nmos w=2u l=0.4u m=2 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xqa outp ya vss vss sg13_lv_nmos w=2u l=0.4u m=5 ad=0.36p as=0.36p pd=4.36u ps=4.36u
xqb outn yb vss vss sg13_lv_nmos w=2u l=0.4u m=5 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* wiring
xcw_a da vss cparasitic c=5f
xcw_b db vss cparasitic c=5f
xcw_ya ya vss cparasitic c=5f
xcw_yb yb vss cparasitic c=5f
xcw_op outp vss cparasitic c=15f
xcw_on outn vss cparasitic c=15f
.ends coarse_pair
