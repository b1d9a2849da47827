flash_encoder d_cosim smoke test

* Code levels
* An integer level n makes thermometer code n with t and tb complementary. A level of k - 0.5 puts
* comparator k in the t = tb = 1 state that the SR latch passes through while it changes.
vlevel level 0 pwl(0 31 25n 31 25.1n 0 35n 0 35.1n 16 45n 16 45.1n 15 55n 15 55.1n 15.5 65n 15.5 65.1n 1
+ 75n 1 75.1n 30 85n 30 85.1n 0.5 95n 0.5 95.1n 30.5 105n 30.5 105.1n 21 115n 21 115.1n 10 125n 10
+ 125.1n 5 135n 5 135.1n 26)

* Thresholds
vtap1 tap1 0 0.5
vtap2 tap2 0 1.5
vtap3 tap3 0 2.5
vtap4 tap4 0 3.5
vtap5 tap5 0 4.5
vtap6 tap6 0 5.5
vtap7 tap7 0 6.5
vtap8 tap8 0 7.5
vtap9 tap9 0 8.5
vtap10 tap10 0 9.5
vtap11 tap11 0 10.5
vtap12 tap12 0 11.5
vtap13 tap13 0 12.5
vtap14 tap14 0 13.5
vtap15 tap15 0 14.5
vtap16 tap16 0 15.5
vtap17 tap17 0 16.5
vtap18 tap18 0 17.5
vtap19 tap19 0 18.5
vtap20 tap20 0 19.5
vtap21 tap21 0 20.5
vtap22 tap22 0 21.5
vtap23 tap23 0 22.5
vtap24 tap24 0 23.5
vtap25 tap25 0 24.5
vtap26 tap26 0 25.5
vtap27 tap27 0 26.5
vtap28 tap28 0 27.5
vtap29 tap29 0 28.5
vtap30 tap30 0 29.5
vtap31 tap31 0 30.5

* Clock and reset
* Levels change on the falling edges, and reset is pulsed between edges at 125 ns.
vclk clk_in 0 pulse(0 1.8 10n 100p 100p 4.9n 10n)
vrst rst_in 0 pwl(0 0 16n 0 16.1n 1.8 125n 1.8 125.1n 0 128n 0 128.1n 1.8)

* Bridges
.model bridge_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model bridge_compare adc_bridge(in_low=-0.2 in_high=-0.2 rise_delay=20p fall_delay=20p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

acontrol [clk_in rst_in] [clk rst_n] bridge_logic
athermometer [%vd(level tap1) %vd(level tap2) %vd(level tap3) %vd(level tap4) %vd(level tap5)
+ %vd(level tap6) %vd(level tap7) %vd(level tap8) %vd(level tap9) %vd(level tap10) %vd(level tap11)
+ %vd(level tap12) %vd(level tap13) %vd(level tap14) %vd(level tap15) %vd(level tap16) %vd(level tap17)
+ %vd(level tap18) %vd(level tap19) %vd(level tap20) %vd(level tap21) %vd(level tap22) %vd(level tap23)
+ %vd(level tap24) %vd(level tap25) %vd(level tap26) %vd(level tap27) %vd(level tap28) %vd(level tap29)
+ %vd(level tap30) %vd(level tap31)]
+ [t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31] bridge_compare
acomplement [%vd(tap1 level) %vd(tap2 level) %vd(tap3 level) %vd(tap4 level) %vd(tap5 level)
+ %vd(tap6 level) %vd(tap7 level) %vd(tap8 level) %vd(tap9 level) %vd(tap10 level) %vd(tap11 level)
+ %vd(tap12 level) %vd(tap13 level) %vd(tap14 level) %vd(tap15 level) %vd(tap16 level) %vd(tap17 level)
+ %vd(tap18 level) %vd(tap19 level) %vd(tap20 level) %vd(tap21 level) %vd(tap22 level) %vd(tap23 level)
+ %vd(tap24 level) %vd(tap25 level) %vd(tap26 level) %vd(tap27 level) %vd(tap28 level) %vd(tap29 level)
+ %vd(tap30 level) %vd(tap31 level)]
+ [tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22
+ tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31] bridge_compare

* Encoder
* The first node is the vector's MSB: {clk, rst_n, tb[31:1], t[31:1]}. The library path is relative
* to the project root, where make runs this deck.
.model encoder d_cosim simulation="build/cosim/flash_encoder_cosim.so"
aencoder [clk rst_n tb31 tb30 tb29 tb28 tb27 tb26 tb25 tb24 tb23 tb22 tb21 tb20 tb19 tb18 tb17 tb16
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 t31 t30 t29 t28 t27 t26 t25 t24
+ t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+ [code4 code3 code2 code1 code0] encoder

* Code as a voltage
aout [code4 code3 code2 code1 code0] [bit4 bit3 bit2 bit1 bit0] bridge_out
bcode code 0 v=16*v(bit4)+8*v(bit3)+4*v(bit2)+2*v(bit1)+v(bit0)

.control
set num_threads=1
save code
tran 10p 150n

* Checks 3 ns after each rising edge, and one inside the reset pulse
compose times values 13n 23n 33n 43n 53n 63n 73n 83n 93n 103n 113n 123n 127n 133n 143n
compose low   values 0 31 0 16 15 15 1 30 0 30 21 10 0 5 26
compose high  values 0 31 0 16 15 16 1 30 1 31 21 10 0 5 26

let passed = 0
let failed = 0
let i = 0
repeat 15
  let at_time = times[i]
  let want_low = low[i]
  let want_high = high[i]
  * A failed meas keeps the old value, so got starts each check at -1
  let got = -1
  meas tran got find v(code) at=$&at_time
  if (got > want_low - 0.25) & (got < want_high + 0.25)
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL at $&at_time s: code $&got, expected $&want_low to $&want_high"
  end
  let i = i + 1
end

echo "cosim_smoke: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
