* flash_comparator testbench

.param cml=1.25 cmh={vdd-0.29}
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

* regeneration from 1 mV, sign alternating every cycle, low and high input CM
vr1p r1p 0 pwl(0 {cml+od/2} {tmove} {cml+od/2} {tmove+0.1n} {cml-od/2} {tmove+tp} {cml-od/2} {tmove+tp+0.1n} {cml+od/2}
+ {tmove+2*tp} {cml+od/2} {tmove+2*tp+0.1n} {cml-od/2} {tmove+3*tp} {cml-od/2} {tmove+3*tp+0.1n} {cml+od/2})
vr1n r1n 0 pwl(0 {cml-od/2} {tmove} {cml-od/2} {tmove+0.1n} {cml+od/2} {tmove+tp} {cml+od/2} {tmove+tp+0.1n} {cml-od/2}
+ {tmove+2*tp} {cml-od/2} {tmove+2*tp+0.1n} {cml+od/2} {tmove+3*tp} {cml+od/2} {tmove+3*tp+0.1n} {cml-od/2})
xs1 r1p r1n i1p i1n source_stage
x1 i1p i1n phi_rst t1 tb1 vbc vdda1 0 vddd1 0 flash_comparator
vr2p r2p 0 pwl(0 {cmh+od/2} {tmove} {cmh+od/2} {tmove+0.1n} {cmh-od/2} {tmove+tp} {cmh-od/2} {tmove+tp+0.1n} {cmh+od/2}
+ {tmove+2*tp} {cmh+od/2} {tmove+2*tp+0.1n} {cmh-od/2} {tmove+3*tp} {cmh-od/2} {tmove+3*tp+0.1n} {cmh+od/2})
vr2n r2n 0 pwl(0 {cmh-od/2} {tmove} {cmh-od/2} {tmove+0.1n} {cmh+od/2} {tmove+tp} {cmh+od/2} {tmove+tp+0.1n} {cmh-od/2}
+ {tmove+2*tp} {cmh-od/2} {tmove+2*tp+0.1n} {cmh+od/2} {tmove+3*tp} {cmh+od/2} {tmove+3*tp+0.1n} {cmh-od/2})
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
.param a1={od11/2} a2={-fs/2} a3={-od11/2} a4={fs/2}
.param e=0.1n
vd5p d5p 0 pwl(0 {cml+a1} {tmove} {cml+a1} {tmove+e} {cml+a2} {tmove+tp} {cml+a2} {tmove+tp+e} {cml+a3}
+ {tmove+2*tp} {cml+a3} {tmove+2*tp+e} {cml+a4} {tmove+3*tp} {cml+a4} {tmove+3*tp+e} {cml+a1}
+ {tmove+4*tp} {cml+a1} {tmove+4*tp+e} {cml+a2} {tmove+5*tp} {cml+a2} {tmove+5*tp+e} {cml+a3}
+ {tmove+6*tp} {cml+a3} {tmove+6*tp+e} {cml+a4})
vd5n d5n 0 pwl(0 {cml-a1} {tmove} {cml-a1} {tmove+e} {cml-a2} {tmove+tp} {cml-a2} {tmove+tp+e} {cml-a3}
+ {tmove+2*tp} {cml-a3} {tmove+2*tp+e} {cml-a4} {tmove+3*tp} {cml-a4} {tmove+3*tp+e} {cml-a1}
+ {tmove+4*tp} {cml-a1} {tmove+4*tp+e} {cml-a2} {tmove+5*tp} {cml-a2} {tmove+5*tp+e} {cml-a3}
+ {tmove+6*tp} {cml-a3} {tmove+6*tp+e} {cml-a4})
xs5 d5p d5n i5p i5n source_stage
x5 i5p i5n phi_rst t5 tb5 vbc vdda 0 vddd 0 flash_comparator
vd6p d6p 0 pwl(0 {cmh+a1} {tmove} {cmh+a1} {tmove+e} {cmh+a2} {tmove+tp} {cmh+a2} {tmove+tp+e} {cmh+a3}
+ {tmove+2*tp} {cmh+a3} {tmove+2*tp+e} {cmh+a4} {tmove+3*tp} {cmh+a4} {tmove+3*tp+e} {cmh+a1}
+ {tmove+4*tp} {cmh+a1} {tmove+4*tp+e} {cmh+a2} {tmove+5*tp} {cmh+a2} {tmove+5*tp+e} {cmh+a3}
+ {tmove+6*tp} {cmh+a3} {tmove+6*tp+e} {cmh+a4})
vd6n d6n 0 pwl(0 {cmh-a1} {tmove} {cmh-a1} {tmove+e} {cmh-a2} {tmove+tp} {cmh-a2} {tmove+tp+e} {cmh-a3}
+ {tmove+2*tp} {cmh-a3} {tmove+2*tp+e} {cmh-a4} {tmove+3*tp} {cmh-a4} {tmove+3*tp+e} {cmh-a1}
+ {tmove+4*tp} {cmh-a1} {tmove+4*tp+e} {cmh-a2} {tmove+5*tp} {cmh-a2} {tmove+5*tp+e} {cmh-a3}
+ {tmove+6*tp} {cmh-a3} {tmove+6*tp+e} {cmh-a4})
xs6 d6p d6n i6p i6n source_stage
x6 i6p i6n phi_rst t6 tb6 vbc vdda 0 vddd 0 flash_comparator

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
+ i(vdda1) i(vddd1)
tran 10p 80n
let half = v(half)[0]
let failed = 0

* regeneration: t rises after the third falling edge, tb after the fourth
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
meas tran r1 trig v(phi_rst) val=$&half fall=3 targ v(t1) val=$&half td=25n rise=1
meas tran r2 trig v(phi_rst) val=$&half fall=4 targ v(tb1) val=$&half td=35n rise=1
meas tran r3 trig v(phi_rst) val=$&half fall=3 targ v(t2) val=$&half td=25n rise=1
meas tran r4 trig v(phi_rst) val=$&half fall=4 targ v(tb2) val=$&half td=35n rise=1
let regen = vector(4)
let regen[0] = r1
let regen[1] = r2
let regen[2] = r3
let regen[3] = r4
if vecmin(regen) < 0
  let failed = failed + 1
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

* DR11: each decision read just before the next rising edge; t is high after phases 0 and 3
let errors = 0
foreach out t5 t6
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
end

if failed = 0
  let regen_ns = vecmax(regen) * 1e9
  let kick_mv = vecmax(deviation) * 1e3
  let supply_ua = -(ia + id) * 1e6
  echo "regen_ns = $&regen_ns"
  echo "kickback_mv = $&kick_mv"
  echo "supply_ua = $&supply_ua"
  echo "dr11_errors = $&errors"
else
  echo "measure failures: $&failed"
end
.endc

.end
