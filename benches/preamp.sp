* preamp: gain and bandwidth of the 31 averaged outputs at their zero crossings

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.1
vrefn vrefn 0 0.7
vrange range 0 0
ibias vdda ibias 20u

* hold nodes, driven differentially around 0.9 V through 50 ohm
* vd ramps up and back down across the 0.4 Vpp range (17 LSB each way) for the crossings, and takes
* each crossing as its DC level for the AC runs.
vcm cm 0 0.9
vd vd 0 dc 0 ac 1 pwl(0 -0.2125 20n -0.2125 1720n 0.2125 3420n -0.2125)
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp holdp 50
rsn sn holdn 50

xlad vrefp vrefn range rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18
+ rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39
+ rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40
+ rn41 rn42 vdda 0 flash_ladder
xbias ibias vbn vbp vbc vdda 0 flash_bias
xarr holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19
+ rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40
+ rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20
+ rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41
+ rn42 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 range vbn vbp vdda 0
+ flash_preamp_array

* comparator loads, held in reset as they are while the preamplifiers settle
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

* Every operating point with the ladder's selectors and the comparators' SR latches fails the direct
* Newton iteration and ends in gmin stepping, so we skip the direct attempt.
option noopiter

* KLU gives the same figures as the default solver here in about half the CPU time.
option klu

* crossings
* A slow triangle stands in for a DC search, which costs a full operating point a step. The output
* lags the ramp by about 0.02 LSB, so each crossing is the mean of the rising and falling ones.
save vd holdp holdn op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31
tran 5n 3420n 0 5n

let lsb = 0.0125
set in_mhz = "_mhz"
set in_lsb = "_lsb"
set gain_failed = 0
set bandwidth_failed = 0
set missing = 0
set gain_min = 1e9
set bw_min = 1e12
set cm_min = 1e9
set cm_max = -1e9

* A crossing that is not found within 1 LSB of its threshold on both slopes counts in
* crossings_missing, and the output is measured at its threshold, where a broken preamplifier shows
* a low gain. bandwidth_min_mhz is then withheld, so a lost crossing fails the run even when its gain
* at the threshold looks normal.
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot tran1
  let nominal = ($j - 16) * lsb
  let d = v(op$j) - v(on$j)
  let cm = (v(op$j) + v(on$j)) / 2
  let up = 1
  let down = -1
  let cmup = 0
  meas tran up find v(vd) when d=0 rise=1
  meas tran down find v(vd) when d=0 fall=1
  meas tran cmup find cm when d=0 rise=1
  let x = (up + down) / 2
  if abs(up - nominal) < lsb & abs(down - nominal) < lsb
    let shift = (x - nominal) / lsb
    echo "crossing_$j$in_lsb = $&shift"
    echo "out_cm_$j = $&cmup"
    if cmup < $cm_min
      set cm_min = "$&cmup"
    end
    if cmup > $cm_max
      set cm_max = "$&cmup"
    end
  else
    echo "preamp: no zero crossing within 1 LSB of threshold $j; measured at the threshold"
    let count = $missing + 1
    set missing = "$&count"
    let x = nominal
  end

  * small signal at the crossing
  alter vd dc = $&x
  ac dec 20 1meg 2g
  let gain = abs(v(op$j) - v(on$j)) / abs(v(holdp) - v(holdn))
  let glf = -1
  let fbw = -1
  meas ac glf find gain at=1meg
  let gcut = glf / sqrt(2)
  meas ac fbw when gain = $&gcut fall = 1
  if glf > 0
    echo "gain_$j = $&glf"
    if glf < $gain_min
      set gain_min = "$&glf"
    end
  else
    echo "preamp: gain measure failed for output $j"
    set gain_failed = 1
  end
  if fbw > 0
    let fmhz = fbw / 1e6
    echo "bandwidth_$j$in_mhz = $&fmhz"
    if fmhz < $bw_min
      set bw_min = "$&fmhz"
    end
  else
    echo "preamp: bandwidth measure failed for output $j"
    set bandwidth_failed = 1
  end
  destroy
end

echo "crossings_missing = $missing"
if $gain_failed = 0
  echo "gain_min = $gain_min"
end
if $missing = 0
  echo "out_cm_min = $cm_min"
  echo "out_cm_max = $cm_max"
  if $bandwidth_failed = 0
    echo "bandwidth_min_mhz = $bw_min"
  end
end
.endc

.end
