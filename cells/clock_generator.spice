.subckt clock_generator clk ready track bottom strobe dclk vdd vss

* receiver, then a buffered copy of the clock
xi0n c0b clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xi0p c0b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xi1n c1 c0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xi1p c1 c0b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* ready receiver
xr0n readyb ready vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u
xr0p readyb ready vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xr1n ready_i readyb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xr1p ready_i readyb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* strobe driver, 21 comparator inputs and the run across the array
* the strobe stays low until ready, so that no latch regenerates from balance while the bias
* starts, with every comparator input equal
xs0na s0 c1 sn1 vss sg13_lv_nmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u $ stacked, twice the inverter's width
xs0nb sn1 ready_i vss vss sg13_lv_nmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
xs0pa s0 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
xs0pb s0 ready_i vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
xs1n strobe s0 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.08p as=1.08p pd=12.36u ps=12.36u $ 21 strobe receivers and 60 fF of wire in about 40 ps
xs1p strobe s0 vdd vdd sg13_lv_pmos w=12u l=0.13u ad=2.16p as=2.16p pd=24.36u ps=24.36u

* digital clock to the logic
xd0n d0 c1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xd0p d0 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xd1n dclk d0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xd1p dclk d0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* delay line to the late tap l3, about 130 ps at typical
xl0n l0b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u
xl0p l0b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xl1n l1 l0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u
xl1p l1 l0b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xl2n l2b l1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u
xl2p l2b l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xl3n l3 l2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u
xl3p l3 l2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* short tap f1, about 30 ps
xf0n f0b c1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xf0p f0b c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xf1n f1 f0b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xf1p f1 f0b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* bottom: low for about 120 ps after the falling edge, nand of c0b and the short tap
xb0na bottom_b c0b bn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb0nb bn1 f1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb0pa bottom_b c0b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb0pb bottom_b f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb1n bottom_i bottom_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xb1p bottom_i bottom_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb2n bottom bottom_i vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xb2p bottom bottom_i vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* track: and of c1 and the late tap, so it falls with c1 and rises with l3
xt0na track_b c1 tn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt0nb tn1 l3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt0pa track_b c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt0pb track_b l3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt1n track_i track_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xt1p track_i track_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt2n track_j track_i vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
xt2p track_j track_i vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt3n track track_j vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
xt3p track track_j vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* wiring
xcw_strobe strobe vss cparasitic c=60f
xcw_track track vss cparasitic c=10f
xcw_bottom bottom vss cparasitic c=10f
* 8 fF slows the nand so that the sampling switch opens about 60 ps after the bottom plate
xcd_bottom bottom_b vss cparasitic c=8f
xcw_dclk dclk vss cparasitic c=10f
.ends clock_generator
