.subckt comparator inp inn strobe vbn_cmp out outb vdd vss

* common-gate inputs
xinputp dp vbn_cmp inp vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.4u ps=50.0u ; weak inversion at 100 uA keeps vbn_cmp near 0.98 V at slow_cold
xinputn dn vbn_cmp inn vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.4u ps=50.0u ; same as xinputp
xdecap vbn_cmp vss cap_cmim w=6u l=6u ; about 55 fF, local charge for the shared bias line

* current to voltage loads
* The inputs carry the whole fold current, so the loads are only 2.5 kohm, and the gain stage
* below makes up the gain that a 5 kohm load gave the latch before.
xloadp vdd dp vss rppd w=3u l=28.8u ; 2.5k keeps xinputp saturated at 150 uA and 1.08 V, 86 um2 for 0.2% matching
xloadn vdd dn vss rppd w=3u l=28.8u ; same as xloadp
xwirep dp vss cparasitic c=2f
xwiren dn vss cparasitic c=2f

* gain stage bias, a scaled copy of the vbn_cmp stack
xbiascg vdd vbn_cmp bias vss sg13_lv_nmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; about 5 uA, the input device's density
xbiasdiode bias bias vss vss sg13_lv_nmos w=0.4u l=0.4u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; the mirror diode's density
xtail gtail bias vss vss sg13_lv_nmos w=2.4u l=0.4u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; six times xbiasdiode, about 30 uA

* gain stage, about 3.5
* each side's gate is the other side's load, so gp falls with dp as the latch expects
xgainp gp dn gtail vss sg13_lv_nmos w=12u l=0.6u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u ; 7.2 um2 for about 0.6 uA at the input, near weak inversion
xgainn gn dp gtail vss sg13_lv_nmos w=12u l=0.6u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u ; same as xgainp
xload2p vdd gp vss rppd w=0.5u l=32u ; about 0.2 V drop, narrow for little capacitance
xload2n vdd gn vss rppd w=0.5u l=32u ; same as xload2p

* strobe receiver and latch clock
xreceiven strobeb strobe vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the clock buffer with a fanout of two
xreceivep strobeb strobe vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice the nmos for equal edges
xclockn clock strobeb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the tail and the four reset gates
xclockp clock strobeb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; twice the nmos for equal edges

* regenerative latch
xlatchtail tail clock vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; the tail falls within about 20 ps of the clock
xpairp ap gp tail vss sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.7u ps=12.7u ; off during reset, so it loads the gain stage little
xpairn an gn tail vss sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.7u ps=12.7u ; same as xpairp
xcrossnp lp ln ap vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 0.2u has a lower threshold, which speeds regeneration at 1.08 V
xcrossnn ln lp an vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as xcrossnp
xcrosspp lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; shortest for gm per farad
xcrosspn ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xcrosspp
xresetap ap clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge well within the 2.5 ns reset
xresetan an clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xresetap
xresetlp lp clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xresetap
xresetln ln clock vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xresetap

* latch tilt
* Equal inputs leave the latch balanced for about 0.8 ns. At slow_hot every fine input is off for
* about 40 ns after ready, and sixteen latches leaving balance together stopped the converter
* deck with a time step too small. The extra load decides such a latch high within about 0.6 ns.
xtilt lp vss cparasitic c=0.05f ; smallest tried from 0.05 to 1 fF, 0.1 to 0.2 uA of offset

* output latch
* the latch sides drive only inverters, whose load does not depend on the held decision.
* Their threshold sits near mid-supply, so only the side that regeneration pulls to ground
* flips one; with a threshold near the supply both sides flipped during the common-mode drop
* of a weak decision, and a held output glitched or settled wrong
xinvertpn lpb lp vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; equal to the pmos, for a threshold near 0.5 V
xinvertpp lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small, a wider one couples the held state back into lp at fast_cold
xinvertnn lnb ln vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; same as xinvertpn
xinvertnp lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; same as xinvertpp
xpulldownp out lpb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; overpowers xholdp1
xpulldownn outb lnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as xpulldownp
xholdp1 out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; raises out once outb falls, drives the 10 fF bridge
xholdp2 outb out vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xholdp1
xholdn1 out outb vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, keeps the low output low through the reset
xholdn2 outb out vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as xholdn1

.ends
