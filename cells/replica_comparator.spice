.subckt replica_comparator inp inn strobe done vbn_pre out outb vdd vss

* ratio loads
* i(a) into inp and i(b) into inn drop equally when i(a) = 19 i(b), which is i(a) = 0.95 it.
* The ratio error is divided by 20 on its way to i(a), because i(b) is only 5% of it
xra vdd inp vss rppd w=8u l=52u $ 1.7 kohm, 0.2 v at 115 ua as on the folders' summing nodes
xrb vdd inn vss rppd w=2u l=249.2u $ nineteen times ra with the heads, 0.1% ratio sigma with ra

* input stage
xinputp dn inp tail1 vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=1.4p as=2.9p pd=9u ps=18u $ 8 um2, about 2 mv pair sigma against 7 mv a code at slow_cold
xinputn dp inn tail1 vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=1.4p as=2.9p pd=9u ps=18u
xtail1 tail1 vbn_pre vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.36p as=0.36p pd=4.36u ps=4.36u $ two n1 units, 20 ua
xloadp vdd dp vss rppd w=1u l=115u $ about 30 kohm, gain near 8
xloadn vdd dn vss rppd w=1u l=115u
xwirep dp vss cparasitic c=3f
xwiren dn vss cparasitic c=3f

* strobe receiver and latch clock; once done is high the latch stays in reset, since the
* search has ended and the held output is no longer read
xdone_n doneb done vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xdone_p doneb done vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xreceiven strobeb strobe receive_mid vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ nand of strobe and doneb, twice the single receiver's width for the series pair
xreceiven_done receive_mid doneb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xreceivep strobeb strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xreceivep_done strobeb doneb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclockn clock strobeb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclockp clock strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* regenerative latch, reset while the strobe is low
xtail tail clock vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpairp ap dp tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, its offset divided by the input gain
xpairn an dn tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcrossnp lp ln ap vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcrossnn ln lp an vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcrosspp lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcrosspn ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetap ap clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xresetan an clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xresetlp lp clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xresetln ln clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output latch as in the fine comparators
* only the latch side that regeneration pulls to ground flips its inverter, so a weak
* decision leaves the held output where it was rather than near mid-supply
xinvertpn lpb lp vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ threshold near 0.5 v
xinvertpp lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xinvertnn lnb ln vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xinvertnp lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpulldownp out lpb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ overpowers the hold pmos
xpulldownn outb lnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xholdp1 out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xholdp2 outb out vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xholdn1 out outb vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, keeps the low output low through the reset
xholdn2 outb out vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wiring
xcw_inp inp vss cparasitic c=5f
xcw_inn inn vss cparasitic c=5f
.ends replica_comparator
