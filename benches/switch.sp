sampling switch on-resistance: a transmission gate and a plain nmos against the bootstrapped switch

* the sampling switch's nmos, and a pmos twice as wide for the transmission gate
.subckt transmission_gate a b vdd vss
xn b vdd a vss sg13_lv_nmos w=32u l=0.2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xp b vss a vdd sg13_lv_pmos w=64u l=0.2u ng=16 ad=12.16p as=14.56p pd=70.08u ps=87.28u
.ends transmission_gate

.subckt nmos_switch a b vdd vss
xn b vdd a vss sg13_lv_nmos w=32u l=0.2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
.ends nmos_switch

vdd vdd 0 {vdd}

* held range 0.6 to 1.0 V, 100 uA drawn through each switch as in the track_hold bench
vin06 in06 0 0.6
vin08 in08 0 0.8
vin10 in10 0 1.0
xtg06 in06 tg06 vdd 0 transmission_gate
xtg08 in08 tg08 vdd 0 transmission_gate
xtg10 in10 tg10 vdd 0 transmission_gate
itg06 tg06 0 100u
itg08 tg08 0 100u
itg10 tg10 0 100u
xn06 in06 n06 vdd 0 nmos_switch
xn08 in08 n08 vdd 0 nmos_switch
xn10 in10 n10 vdd 0 nmos_switch
in06 n06 0 100u
in08 n08 0 100u
in10 n10 0 100u

.control
op
let tg06 = (v(in06) - v(tg06))/100u
let tg08 = (v(in08) - v(tg08))/100u
let tg10 = (v(in10) - v(tg10))/100u
let tg = vector(3)
let tg[0] = tg06
let tg[1] = tg08
let tg[2] = tg10
let tg_spread = 100*(vecmax(tg) - vecmin(tg))/vecmin(tg)
echo "tg_ron_06_ohm = $&tg06"
echo "tg_ron_08_ohm = $&tg08"
echo "tg_ron_10_ohm = $&tg10"
echo "tg_ron_spread_pct = $&tg_spread"

let n06 = (v(in06) - v(n06))/100u
let n08 = (v(in08) - v(n08))/100u
let n10 = (v(in10) - v(n10))/100u
echo "nmos_ron_06_ohm = $&n06"
echo "nmos_ron_08_ohm = $&n08"
echo "nmos_ron_10_ohm = $&n10"
.endc

.end
