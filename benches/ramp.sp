full-scale ramp through the whole converter after calibration
.include cells/bilfold.spice
.include benches/converter.inc

* ramp from -0.41 V to +0.41 V differential over 100 samples from the 87th falling edge
.param first_edge=437.5n last_edge=932.5n
vinp inp_source 0 pwl(0 0.595 {first_edge} 0.595 {last_edge} 1.005)
vinn inn_source 0 pwl(0 1.005 {first_edge} 1.005 {last_edge} 0.595)

.control
save v(dclk) v(done) v(xadc.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(vrt) v(vrb) v(xadc.t_m8) v(xadc.t_m4) v(xadc.t0) v(xadc.t4) v(xadc.t8) v(xadc.t12) v(xadc.t16) v(xadc.t20)
+ v(xadc.t24) v(xadc.t28) v(xadc.t32) v(xadc.t36) v(xadc.t40) v(xadc.t44) v(xadc.t48) v(xadc.t52) v(xadc.t56)
+ v(xadc.t60) v(xadc.t64) v(xadc.t68) v(xadc.t72)
* ngspice lowers trtol to 1 in any deck with XSPICE devices, which tripled the time steps
* here; the logic only reads levels at clock edges, so the analog default of 7 stands
set xtrtol=7
* steps of up to 1 ns between the clock edges, where nothing moves
tran 100p 948n 0 1n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(dclk) v(done) v(xadc.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(vrt) v(vrb) v(xadc.t_m8) v(xadc.t_m4) v(xadc.t0) v(xadc.t4) v(xadc.t8) v(xadc.t12) v(xadc.t16) v(xadc.t20)
+ v(xadc.t24) v(xadc.t28) v(xadc.t32) v(xadc.t36) v(xadc.t40) v(xadc.t44) v(xadc.t48) v(xadc.t52) v(xadc.t56)
+ v(xadc.t60) v(xadc.t64) v(xadc.t68) v(xadc.t72)
.endc
.end
