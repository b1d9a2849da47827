* flash_comparator testbench

* input common modes at the ends of the preamplifier output window
.param cml=1.25 cmh=1.6
.param od=1m od11=1.25m fs=0.5
.param tp=10n tmove=5.55n

* supplies, one pair for the measured comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda1 vdda1 0 {vdd}
vddd1 vddd1 0 {vddd}
vhalf half 0 {vddd/2}

* comparator tail line from the bias block
ibias vdda ibias 20u
xbias ibias vbn vbp vbc vdda 0 flash_bias

* reset phase, clk high, 100 ps edges
vrst phi_rst 0 pulse(0 {vddd} 0 100p 100p 4.9n {tp})

* preamplifier outputs stand in as 22 kohm with 35 fF; inputs move 0.5 ns after each falling edge
.subckt source_stage pos neg in_p in_n
rp pos in_p 22k
rn neg in_n 22k
cp in_p 0 35f
cn in_n 0 35f
.ends

* regeneration from 1 mV, sign alternating every cycle so that the latch flips on each decision
.subckt alternating_source pos neg cm=1.25 od=1m tp=10n tmove=5.55n
vp pos 0 pwl(0 {cm+od/2} {tmove} {cm+od/2} {tmove+0.1n} {cm-od/2} {tmove+tp} {cm-od/2} {tmove+tp+0.1n} {cm+od/2}
+ {tmove+2*tp} {cm+od/2} {tmove+2*tp+0.1n} {cm-od/2} {tmove+3*tp} {cm-od/2} {tmove+3*tp+0.1n} {cm+od/2}
+ {tmove+4*tp} {cm+od/2} {tmove+4*tp+0.1n} {cm-od/2} {tmove+5*tp} {cm-od/2} {tmove+5*tp+0.1n} {cm+od/2}
+ {tmove+6*tp} {cm+od/2} {tmove+6*tp+0.1n} {cm-od/2})
vn neg 0 pwl(0 {cm-od/2} {tmove} {cm-od/2} {tmove+0.1n} {cm+od/2} {tmove+tp} {cm+od/2} {tmove+tp+0.1n} {cm-od/2}
+ {tmove+2*tp} {cm-od/2} {tmove+2*tp+0.1n} {cm+od/2} {tmove+3*tp} {cm+od/2} {tmove+3*tp+0.1n} {cm-od/2}
+ {tmove+4*tp} {cm-od/2} {tmove+4*tp+0.1n} {cm+od/2} {tmove+5*tp} {cm+od/2} {tmove+5*tp+0.1n} {cm-od/2}
+ {tmove+6*tp} {cm-od/2} {tmove+6*tp+0.1n} {cm+od/2})
.ends
xa1 r1p r1n alternating_source cm={cml}
xs1 r1p r1n i1p i1n source_stage
x1 i1p i1n phi_rst t1 tb1 vbc vdda1 0 vddd1 0 flash_comparator
xa2 r2p r2n alternating_source cm={cmh}
xs2 r2p r2n i2p i2n source_stage
x2 i2p i2n phi_rst t2 tb2 vbc vdda 0 vddd 0 flash_comparator

* kickback, steady 1 mV so the latch swings rail to rail every cycle
vk3p k3p 0 {cml+od/2}
vk3n k3n 0 {cml-od/2}
xs3 k3p k3n i3p i3n source_stage
x3 i3p i3n phi_rst t3 tb3 vbc vdda 0 vddd 0 flash_comparator
vk4p k4p 0 {cmh+od/2}
vk4n k4n 0 {cmh-od/2}
xs4 k4p k4n i4p i4n source_stage
x4 i4p i4n phi_rst t4 tb4 vbc vdda 0 vddd 0 flash_comparator

* DR11: +1.25 mV, then full scale the other way 0.5 ns (the shortest t_d) after the falling edge,
* then -1.25 mV and +full scale
.subckt dr11_source pos neg cm=1.25 a1=0.625m a2=-0.25 a3=-0.625m a4=0.25 tp=10n tmove=5.55n e=0.1n
vp pos 0 pwl(0 {cm+a1} {tmove} {cm+a1} {tmove+e} {cm+a2} {tmove+tp} {cm+a2} {tmove+tp+e} {cm+a3}
+ {tmove+2*tp} {cm+a3} {tmove+2*tp+e} {cm+a4} {tmove+3*tp} {cm+a4} {tmove+3*tp+e} {cm+a1}
+ {tmove+4*tp} {cm+a1} {tmove+4*tp+e} {cm+a2} {tmove+5*tp} {cm+a2} {tmove+5*tp+e} {cm+a3}
+ {tmove+6*tp} {cm+a3} {tmove+6*tp+e} {cm+a4})
vn neg 0 pwl(0 {cm-a1} {tmove} {cm-a1} {tmove+e} {cm-a2} {tmove+tp} {cm-a2} {tmove+tp+e} {cm-a3}
+ {tmove+2*tp} {cm-a3} {tmove+2*tp+e} {cm-a4} {tmove+3*tp} {cm-a4} {tmove+3*tp+e} {cm-a1}
+ {tmove+4*tp} {cm-a1} {tmove+4*tp+e} {cm-a2} {tmove+5*tp} {cm-a2} {tmove+5*tp+e} {cm-a3}
+ {tmove+6*tp} {cm-a3} {tmove+6*tp+e} {cm-a4})
.ends
xd5 d5p d5n dr11_source cm={cml} a1={od11/2} a2={-fs/2} a3={-od11/2} a4={fs/2}
xs5 d5p d5n i5p i5n source_stage
x5 i5p i5n phi_rst t5 tb5 vbc vdda 0 vddd 0 flash_comparator
xd6 d6p d6n dr11_source cm={cmh} a1={od11/2} a2={-fs/2} a3={-od11/2} a4={fs/2}
xs6 d6p d6n i6p i6n source_stage
x6 i6p i6n phi_rst t6 tb6 vbc vdda 0 vddd 0 flash_comparator

* front-end gain at both common modes, held in reset with 10 mV in
* The input pair leaves saturation near the top of the window at ss_cold, and the gain it loses
* multiplies the mirror and latch offsets. A comparator without mismatch still decides 1 mV there,
* so this is the figure that shows it.
vg7p g7p 0 {cml+5m}
vg7n g7n 0 {cml-5m}
xs7 g7p g7n i7p i7n source_stage
x7 i7p i7n vddd t7 tb7 vbc vdda 0 vddd 0 flash_comparator
vg8p g8p 0 {cmh+5m}
vg8n g8n 0 {cmh-5m}
xs8 g8p g8n i8p i8n source_stage
x8 i8p i8n vddd t8 tb8 vbc vdda 0 vddd 0 flash_comparator

* encoder input load
ct1 t1 0 5f
ctb1 tb1 0 5f
ct2 t2 0 5f
ctb2 tb2 0 5f
ct3 t3 0 5f
ctb3 tb3 0 5f
ct4 t4 0 5f
ctb4 tb4 0 5f
ct5 t5 0 5f
ctb5 tb5 0 5f
ct6 t6 0 5f
ctb6 tb6 0 5f

.control
set num_threads=1
save v(half) v(phi_rst) v(t1) v(tb1) v(t2) v(tb2) v(t5) v(t6) v(i3p) v(i3n) v(i4p) v(i4n)
+ i(vdda1) i(vddd1) v(x7.xp) v(x7.xn) v(x8.xp) v(x8.xn)
tran 10p 80n
let half = v(half)[0]
let failed = 0

* 1 mV decisions at both common modes: t high after even cycles, read before the next reset
* Regeneration runs from the falling reset edge to t rising, or tb rising for a low decision. A decision that is
* wrong or missing gives no time, so its common mode prints no regeneration figure.
let wrong = vector(2)
let regen = vector(2)
let n = 0
foreach index 1 2
  let errors = 0
  let slowest = 0
  let last = -1
  let k = 0
  while k < 8
    let when = 10e-9 * k + 9.9e-9
    let level = -1
    meas tran level find v(t$index) at=$&when
    if level < -0.5
      let failed = failed + 1
    end
    let decided = 0
    if level > half
      let decided = 1
    end
    let expect = 1 - (k - 2 * floor(k / 2))
    if decided ne expect
      let errors = errors + 1
    end
    if k > 0 and decided = expect and decided ne last
      let edge = 10e-9 * k + 5.05e-9
      let flip = -1
      if expect = 1
        meas tran flip when v(t$index)=$&half rise=1 td=$&edge
      else
        meas tran flip when v(tb$index)=$&half rise=1 td=$&edge
      end
      if flip < 0
        let failed = failed + 1
      end
      if flip - edge > slowest
        let slowest = flip - edge
      end
    end
    let last = decided
    let k = k + 1
  end
  let wrong[n] = errors
  let regen[n] = slowest
  let n = n + 1
end

* kickback: peak-to-peak of each input over two cycles, its source held steady
let deviation = vector(4)
let n = 0
foreach node i3p i3n i4p i4n
  let lo = 1e9
  let hi = -1e9
  meas tran lo min v($node) from=20n to=40n
  meas tran hi max v($node) from=20n to=40n
  if lo > 1e8 or hi < -1e8
    let failed = failed + 1
  end
  let deviation[n] = hi - lo
  let n = n + 1
end

* supply current of one comparator over whole cycles
let ia = 1
let id = 1
meas tran ia avg i(vdda1) from=20n to=80n
meas tran id avg i(vddd1) from=20n to=80n
if ia > 0 or id > 0
  let failed = failed + 1
end

* front-end gain at 1.6 V against 1.25 V, from the reset-switch voltages
let front = vector(4)
let n = 0
foreach node x7.xp x7.xn x8.xp x8.xn
  let value = -1
  meas tran value find v($node) at=40n
  if value < -0.5
    let failed = failed + 1
  end
  let front[n] = value
  let n = n + 1
end
let gain_low = front[0] - front[1]
if gain_low <= 0
  echo "no front-end gain at 1.25 V"
  let failed = failed + 1
end

* DR11: each decision read just before the next rising edge; t is high after phases 0 and 3
let dr11 = vector(2)
let n = 0
foreach out t5 t6
  let errors = 0
  let k = 0
  while k < 8
    let when = 10e-9 * k + 9.9e-9
    let level = -1
    meas tran level find v($out) at=$&when
    if level < -0.5
      let failed = failed + 1
    end
    let phase = k - 4 * floor(k / 4)
    let expect = 0
    if phase = 0 or phase = 3
      let expect = 1
    end
    if (level > half) ne expect
      let errors = errors + 1
    end
    let k = k + 1
  end
  let dr11[n] = errors
  let n = n + 1
end

if failed = 0
  let kick_mv = vecmax(deviation) * 1e3
  let supply_ua = -(ia + id) * 1e6
  let supply_vdda_ua = -ia * 1e6
  let cm_errors = wrong[0] + wrong[1]
  let cm_errors_125 = wrong[0]
  let cm_errors_160 = wrong[1]
  let dr11_errors = dr11[0] + dr11[1]
  let dr11_errors_125 = dr11[0]
  let dr11_errors_160 = dr11[1]
  if wrong[0] = 0
    let regen_125_ns = regen[0] * 1e9
    echo "regen_125_ns = $&regen_125_ns"
  end
  if wrong[1] = 0
    let regen_160_ns = regen[1] * 1e9
    echo "regen_160_ns = $&regen_160_ns"
  end
  if cm_errors = 0
    let regen_ns = vecmax(regen) * 1e9
    echo "regen_ns = $&regen_ns"
  end
  let front_gain_160_rel = (front[2] - front[3]) / gain_low
  echo "front_gain_160_rel = $&front_gain_160_rel"
  echo "cm_errors = $&cm_errors"
  echo "cm_errors_125 = $&cm_errors_125"
  echo "cm_errors_160 = $&cm_errors_160"
  echo "kickback_mv = $&kick_mv"
  echo "supply_ua = $&supply_ua"
  echo "supply_vdda_ua = $&supply_vdda_ua"
  echo "dr11_errors = $&dr11_errors"
  echo "dr11_errors_125 = $&dr11_errors_125"
  echo "dr11_errors_160 = $&dr11_errors_160"
else
  echo "measure failures: $&failed"
end
.endc

.end
