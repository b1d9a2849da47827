* array: gain, bandwidth and output common mode of the preamplifier array alone, 0.4 Vpp range

.include $ROOT/spice/flash_bias.spice
.include $ROOT/spice/flash_comparator.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrange range 0 0
ibias vdda ibias 20u
xbias ibias vbn vbp vbc vdda 0 flash_bias

* reference lines
* Each line is its ideal narrow-range tap (6.25 mV a tap from 0.7 V) behind 2 kohm and the ladder's
* 10 fF wire estimate. The ladder's own lines measure 1.3 kohm at slot 0 and 2.0 kohm at slot 21
* (tt, tap and selector together), so 2 kohm is the slower end for bandwidth.
.subckt flash_bench_tap line level=0.9
vtap tap 0 {level}
rtap tap line 2k
cline line 0 10f
.ends flash_bench_tap

xtp0 rp0 flash_bench_tap level=0.76875
xtn0 rn0 flash_bench_tap level=1.03125
xtp1 rp1 flash_bench_tap level=0.775
xtn1 rn1 flash_bench_tap level=1.025
xtp2 rp2 flash_bench_tap level=0.78125
xtn2 rn2 flash_bench_tap level=1.01875
xtp3 rp3 flash_bench_tap level=0.7875
xtn3 rn3 flash_bench_tap level=1.0125
xtp4 rp4 flash_bench_tap level=0.79375
xtn4 rn4 flash_bench_tap level=1.00625
xtp5 rp5 flash_bench_tap level=0.8
xtn5 rn5 flash_bench_tap level=1.
xtp6 rp6 flash_bench_tap level=0.80625
xtn6 rn6 flash_bench_tap level=0.99375
xtp7 rp7 flash_bench_tap level=0.8125
xtn7 rn7 flash_bench_tap level=0.9875
xtp8 rp8 flash_bench_tap level=0.81875
xtn8 rn8 flash_bench_tap level=0.98125
xtp9 rp9 flash_bench_tap level=0.825
xtn9 rn9 flash_bench_tap level=0.975
xtp10 rp10 flash_bench_tap level=0.83125
xtn10 rn10 flash_bench_tap level=0.96875
xtp11 rp11 flash_bench_tap level=0.8375
xtn11 rn11 flash_bench_tap level=0.9625
xtp12 rp12 flash_bench_tap level=0.84375
xtn12 rn12 flash_bench_tap level=0.95625
xtp13 rp13 flash_bench_tap level=0.85
xtn13 rn13 flash_bench_tap level=0.95
xtp14 rp14 flash_bench_tap level=0.85625
xtn14 rn14 flash_bench_tap level=0.94375
xtp15 rp15 flash_bench_tap level=0.8625
xtn15 rn15 flash_bench_tap level=0.9375
xtp16 rp16 flash_bench_tap level=0.86875
xtn16 rn16 flash_bench_tap level=0.93125
xtp17 rp17 flash_bench_tap level=0.875
xtn17 rn17 flash_bench_tap level=0.925
xtp18 rp18 flash_bench_tap level=0.88125
xtn18 rn18 flash_bench_tap level=0.91875
xtp19 rp19 flash_bench_tap level=0.8875
xtn19 rn19 flash_bench_tap level=0.9125
xtp20 rp20 flash_bench_tap level=0.89375
xtn20 rn20 flash_bench_tap level=0.90625
xtp21 rp21 flash_bench_tap level=0.9
xtn21 rn21 flash_bench_tap level=0.9
xtp22 rp22 flash_bench_tap level=0.90625
xtn22 rn22 flash_bench_tap level=0.89375
xtp23 rp23 flash_bench_tap level=0.9125
xtn23 rn23 flash_bench_tap level=0.8875
xtp24 rp24 flash_bench_tap level=0.91875
xtn24 rn24 flash_bench_tap level=0.88125
xtp25 rp25 flash_bench_tap level=0.925
xtn25 rn25 flash_bench_tap level=0.875
xtp26 rp26 flash_bench_tap level=0.93125
xtn26 rn26 flash_bench_tap level=0.86875
xtp27 rp27 flash_bench_tap level=0.9375
xtn27 rn27 flash_bench_tap level=0.8625
xtp28 rp28 flash_bench_tap level=0.94375
xtn28 rn28 flash_bench_tap level=0.85625
xtp29 rp29 flash_bench_tap level=0.95
xtn29 rn29 flash_bench_tap level=0.85
xtp30 rp30 flash_bench_tap level=0.95625
xtn30 rn30 flash_bench_tap level=0.84375
xtp31 rp31 flash_bench_tap level=0.9625
xtn31 rn31 flash_bench_tap level=0.8375
xtp32 rp32 flash_bench_tap level=0.96875
xtn32 rn32 flash_bench_tap level=0.83125
xtp33 rp33 flash_bench_tap level=0.975
xtn33 rn33 flash_bench_tap level=0.825
xtp34 rp34 flash_bench_tap level=0.98125
xtn34 rn34 flash_bench_tap level=0.81875
xtp35 rp35 flash_bench_tap level=0.9875
xtn35 rn35 flash_bench_tap level=0.8125
xtp36 rp36 flash_bench_tap level=0.99375
xtn36 rn36 flash_bench_tap level=0.80625
xtp37 rp37 flash_bench_tap level=1.
xtn37 rn37 flash_bench_tap level=0.8
xtp38 rp38 flash_bench_tap level=1.00625
xtn38 rn38 flash_bench_tap level=0.79375
xtp39 rp39 flash_bench_tap level=1.0125
xtn39 rn39 flash_bench_tap level=0.7875
xtp40 rp40 flash_bench_tap level=1.01875
xtn40 rn40 flash_bench_tap level=0.78125
xtp41 rp41 flash_bench_tap level=1.025
xtn41 rn41 flash_bench_tap level=0.775
xtp42 rp42 flash_bench_tap level=1.03125
xtn42 rn42 flash_bench_tap level=0.76875

* hold nodes, driven differentially around 0.9 V through 50 ohm
vcm cm 0 0.9
vd vd 0 dc 0 ac 1
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp holdp 50
rsn sn holdn 50

xarr holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18
+ rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38
+ rp39 rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17
+ rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37
+ rn38 rn39 rn40 rn41 rn42 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17
+ op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8
+ on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
+ on29 on30 on31 range vbn vbp vdda 0 flash_preamp_array

* comparator loads, held in reset as they are while the preamplifiers settle
* Every operating point leaves the SR latches at their metastable point (t = tb = 0.84 V at tt) and
* needs gmin stepping, about a second each. The inputs see the same load as in any latch state.
xc1 op1 on1 vddd t1 tb1 vbc vdda 0 vddd 0 flash_comparator
xc2 op2 on2 vddd t2 tb2 vbc vdda 0 vddd 0 flash_comparator
xc3 op3 on3 vddd t3 tb3 vbc vdda 0 vddd 0 flash_comparator
xc4 op4 on4 vddd t4 tb4 vbc vdda 0 vddd 0 flash_comparator
xc5 op5 on5 vddd t5 tb5 vbc vdda 0 vddd 0 flash_comparator
xc6 op6 on6 vddd t6 tb6 vbc vdda 0 vddd 0 flash_comparator
xc7 op7 on7 vddd t7 tb7 vbc vdda 0 vddd 0 flash_comparator
xc8 op8 on8 vddd t8 tb8 vbc vdda 0 vddd 0 flash_comparator
xc9 op9 on9 vddd t9 tb9 vbc vdda 0 vddd 0 flash_comparator
xc10 op10 on10 vddd t10 tb10 vbc vdda 0 vddd 0 flash_comparator
xc11 op11 on11 vddd t11 tb11 vbc vdda 0 vddd 0 flash_comparator
xc12 op12 on12 vddd t12 tb12 vbc vdda 0 vddd 0 flash_comparator
xc13 op13 on13 vddd t13 tb13 vbc vdda 0 vddd 0 flash_comparator
xc14 op14 on14 vddd t14 tb14 vbc vdda 0 vddd 0 flash_comparator
xc15 op15 on15 vddd t15 tb15 vbc vdda 0 vddd 0 flash_comparator
xc16 op16 on16 vddd t16 tb16 vbc vdda 0 vddd 0 flash_comparator
xc17 op17 on17 vddd t17 tb17 vbc vdda 0 vddd 0 flash_comparator
xc18 op18 on18 vddd t18 tb18 vbc vdda 0 vddd 0 flash_comparator
xc19 op19 on19 vddd t19 tb19 vbc vdda 0 vddd 0 flash_comparator
xc20 op20 on20 vddd t20 tb20 vbc vdda 0 vddd 0 flash_comparator
xc21 op21 on21 vddd t21 tb21 vbc vdda 0 vddd 0 flash_comparator
xc22 op22 on22 vddd t22 tb22 vbc vdda 0 vddd 0 flash_comparator
xc23 op23 on23 vddd t23 tb23 vbc vdda 0 vddd 0 flash_comparator
xc24 op24 on24 vddd t24 tb24 vbc vdda 0 vddd 0 flash_comparator
xc25 op25 on25 vddd t25 tb25 vbc vdda 0 vddd 0 flash_comparator
xc26 op26 on26 vddd t26 tb26 vbc vdda 0 vddd 0 flash_comparator
xc27 op27 on27 vddd t27 tb27 vbc vdda 0 vddd 0 flash_comparator
xc28 op28 on28 vddd t28 tb28 vbc vdda 0 vddd 0 flash_comparator
xc29 op29 on29 vddd t29 tb29 vbc vdda 0 vddd 0 flash_comparator
xc30 op30 on30 vddd t30 tb30 vbc vdda 0 vddd 0 flash_comparator
xc31 op31 on31 vddd t31 tb31 vbc vdda 0 vddd 0 flash_comparator

.control
set num_threads=1

* The direct Newton attempt at each operating point fails on this array and ends in gmin stepping, so
* we skip it. With KLU as well, the run at tt took 30 CPU-s against 75 s, with the same figures to six digits.
option noopiter
option klu

save vd holdp holdn op1 on1 op16 on16 op31 on31
set failed = 0
set gain_min = 1e9
set bw_min = 1e12
set in_mhz = "_mhz"
set in_v = "_v"

* Each output is found at its own crossing by a three-point DC sweep over 1 LSB either side of its
* threshold, then measured by an AC run there. A 0.5 mV step gave the same crossings and gains to
* 5 digits at tt and took seven times as long. A measure that fails leaves its old value, so every result is checked
* against a value it cannot take, and a failure withholds the figures that depend on it.
foreach j 16 1 31
  if $j = 16
    set label = centre
  else
    set label = $j
  end
  let lsb = 0.0125
  let nominal = ($j - 16) * lsb
  let low = nominal - lsb
  let high = nominal + lsb
  dc vd $&low $&high $&lsb

  * crossing
  let d = v(op$j) - v(on$j)
  let cm = (v(op$j) + v(on$j)) / 2
  let x = 1
  let cmx = -1
  meas dc x find v(vd) when d=0 cross=1
  meas dc cmx find cm when d=0 cross=1
  if abs(x - nominal) >= lsb | cmx <= 0
    echo "array: no zero crossing of output $j within 1 LSB of its threshold"
    set failed = 1
    destroy all
    continue
  end
  set cm_at = "$&cmx"

  * small signal at the crossing
  alter vd dc = $&x
  ac dec 20 1meg 2g
  let gain = abs(v(op$j) - v(on$j)) / abs(v(holdp) - v(holdn))
  let glf = -1
  let fbw = -1
  meas ac glf find gain at=1meg
  let gcut = glf / sqrt(2)
  meas ac fbw when gain = $&gcut fall=1
  if glf <= 0 | fbw <= 0
    echo "array: gain or bandwidth measure failed for output $j"
    set failed = 1
    destroy all
    continue
  end
  let fmhz = fbw / 1e6
  echo "gain_$label = $&glf"
  echo "bw_$label$in_mhz = $&fmhz"
  echo "cm_$label$in_v = $cm_at"
  if glf < $gain_min
    set gain_min = "$&glf"
  end
  if fmhz < $bw_min
    set bw_min = "$&fmhz"
  end
  destroy all
end

if $failed = 0
  echo "gain_min = $gain_min"
  echo "bw_min_mhz = $bw_min"
end
.endc

.end
