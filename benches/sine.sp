sine record of the whole converter after calibration, bin 5 of 128 at -0.5 dBFS
.include cells/bilfold.spice
.include benches/converter.inc

* 5/128 of 200 MHz, 0.3776 V peak differential
vinp inp_source 0 sin(0.8 0.1888 7.8125meg)
vinn inn_source 0 sin(0.8 -0.1888 7.8125meg)

.control
save v(dclk) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(vrt) v(vrb) i(vdd) i(vrt) i(vrb)
* ngspice lowers trtol to 1 in any deck with XSPICE devices, which tripled the time steps
* here; the logic only reads levels at clock edges, so the analog default of 7 stands
set xtrtol=7
* steps of up to 1 ns between the clock edges, where nothing moves
tran 100p 1088n 0 1n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(dclk) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(vrt) v(vrb) i(vdd) i(vrt) i(vrb)
.endc
.end
