* flash_th and flash_clock testbench

* clk high 5.5 ns of 10 ns, so the track window is the short 4.5 ns phase
.param tp=10n thigh=5.5n trise=1n
.param lo=0.7 hi=1.1 itest=20u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

* clock source with 100 ps edges and 50 ohm
vclk clk_src 0 pulse(0 {vddd} {trise} 100p 100p {thigh-100p} {tp})
rclk clk_src clk 50

* preamplifier array input, 43 gates with their Miller capacitance
.subckt array_load holdp holdn
cp holdp 0 1.5p
cn holdn 0 1.5p
.ends

* settling and hold feedthrough
* The full-scale step comes 1 ns into the third hold phase, as in the convert bench, and is
* tracked in the phase after it.
vsp step_p 0 pwl(0 {lo} 22n {lo} 22.1n {hi})
vsn step_n 0 pwl(0 {hi} 22n {hi} 22.1n {lo})
rsp step_p inp1 50
rsn step_n inn1 50
xclk1 clk trk1 trkb1 rst1 log1 vddd 0 flash_clock
xth1 inp1 inn1 holdp1 holdn1 trk1 trkb1 vdda 0 flash_th
xload1 holdp1 holdn1 array_load
berr err 0 v=abs(v(holdp1) - v(holdn1) - v(step_p) + v(step_n))

* pedestal at six levels, 0.65 to 1.15 V on each side
.subckt level_stage clk vdda vddd level_p=0.9 level_n=0.9
vp src_p 0 {level_p}
vn src_n 0 {level_n}
rp src_p inp 50
rn src_n inn 50
xclk clk trk trkb rst log vddd 0 flash_clock
xth inp inn holdp holdn trk trkb vdda 0 flash_th
xload holdp holdn array_load
.ends
xped1 clk vdda vddd level_stage level_p=0.65 level_n=1.15
xped2 clk vdda vddd level_stage level_p=0.75 level_n=1.05
xped3 clk vdda vddd level_stage level_p=0.85 level_n=0.95

* the settled levels of the step stage, for its residual
xstatic clk vdda vddd level_stage level_p={hi} level_n={lo}

* gain at +-0.2 V differential
xgain1 clk vdda vddd level_stage level_p=1.0 level_n=0.8
xgain2 clk vdda vddd level_stage level_p=0.8 level_n=1.0

* on-resistance: 20 uA drawn from each hold node, read at the end of a track phase
.subckt ron_stage clk vdda vddd level_p=0.9 level_n=0.9
vp src_p 0 {level_p}
vn src_n 0 {level_n}
rp src_p inp 50
rn src_n inn 50
xclk clk trk trkb rst log vddd 0 flash_clock
xth inp inn holdp holdn trk trkb vdda 0 flash_th
xload holdp holdn array_load
idrawp holdp 0 {itest}
idrawn holdn 0 {itest}
.ends
xron1 clk vdda vddd ron_stage level_p=0.65 level_n=1.15
xron2 clk vdda vddd ron_stage level_p=0.75 level_n=1.05
xron3 clk vdda vddd ron_stage level_p=0.85 level_n=0.95

.control
set num_threads=1
save v(half) v(clk) v(trk1) v(trkb1) v(err) v(holdp1) v(holdn1) v(inp1) v(inn1) v(xstatic.holdp) v(xstatic.holdn)
+ v(xped1.holdp) v(xped1.holdn) v(xped2.holdp) v(xped2.holdn) v(xped3.holdp) v(xped3.holdn)
+ v(xped1.inp) v(xped1.inn) v(xped2.inp) v(xped2.inn) v(xped3.inp) v(xped3.inn)
+ v(xgain1.holdp) v(xgain1.holdn) v(xgain2.holdp) v(xgain2.holdn)
+ v(xgain1.inp) v(xgain1.inn) v(xgain2.inp) v(xgain2.inn)
+ v(xron1.holdp) v(xron1.holdn) v(xron2.holdp) v(xron2.holdn) v(xron3.holdp) v(xron3.holdn)
+ v(xron1.inp) v(xron1.inn) v(xron2.inp) v(xron2.inn) v(xron3.inp) v(xron3.inn)
tran 5p 34n
let half = v(half)[0]
let full = 2 * half
let low10 = 0.1 * full
let high90 = 0.9 * full
let failed = 0

* clock phases, third cycle: clk rises at 21 ns and falls at 26.5 ns
let td = -1
let track = -1
let fall = -1
meas tran td trig v(clk) val=$&half fall=3 targ v(trk1) val=$&half rise=3
meas tran track trig v(trk1) val=$&half rise=3 targ v(trk1) val=$&half fall=4
meas tran fall trig v(clk) val=$&half rise=3 targ v(trk1) val=$&half fall=3
let skew = vector(2)
let s1 = 1
let s2 = 1
meas tran s1 trig v(trk1) val=$&half rise=3 targ v(trkb1) val=$&half fall=3
meas tran s2 trig v(trk1) val=$&half fall=3 targ v(trkb1) val=$&half rise=3
let skew[0] = abs(s1)
let skew[1] = abs(s2)
let edges = vector(4)
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
meas tran e1 trig v(trk1) val=$&low10 rise=3 targ v(trk1) val=$&high90 rise=3
meas tran e2 trig v(trk1) val=$&high90 fall=3 targ v(trk1) val=$&low10 fall=3
meas tran e3 trig v(trkb1) val=$&low10 rise=3 targ v(trkb1) val=$&high90 rise=3
meas tran e4 trig v(trkb1) val=$&high90 fall=3 targ v(trkb1) val=$&low10 fall=3
let edges[0] = e1
let edges[1] = e2
let edges[2] = e3
let edges[3] = e4
if td < 0 or track < 0 or fall < 0 or vecmin(edges) < 0 or s1 > 0.5 or s2 > 0.5
  let failed = failed + 1
end

* settling: last time the differential error exceeds 1.25 mV before the clock pin rises
* The search stops at the clk edge because the Miller kick of the T/H drivers moves the hold
* nodes by a few mV before the phases cross. Leaving out the buffer delay errs on the safe side.
let tstart = -1
let tclk = -1
let tlast = -1
meas tran tstart when v(trk1)=$&half rise=3
meas tran tclk when v(clk)=$&half rise=4
meas tran tlast when v(err)=1.25m fall=last from=$&tstart to=$&tclk
if tstart < 0 or tclk < 0 or tlast < 0
  let failed = failed + 1
end
let error_at_edge = 1
meas tran error_at_edge find v(err) at=$&tclk
if error_at_edge >= 1.25m
  echo "no settling before the clock edge: $&error_at_edge V left"
  let failed = failed + 1
end

* settling residual: the stepped stage against a static one at the same levels, both held
let sampled = vector(4)
let n = 0
foreach node holdp1 holdn1 xstatic.holdp xstatic.holdn
  let value = -1
  meas tran value find v($node) at=33n
  let sampled[n] = value
  let n = n + 1
end
if vecmin(sampled) < 0
  let failed = failed + 1
end
let residual = abs((sampled[0] - sampled[1]) - (sampled[2] - sampled[3]))
if residual >= 1.25m
  echo "no settling within the track phase: $&residual V left"
  let failed = failed + 1
end

* hold feedthrough: held differential before the step and at the end of the same hold phase
let before = vector(4)
let n = 0
foreach node holdp1 holdn1 inp1 inn1
  let value = -1
  meas tran value find v($node) at=21.9n
  let before[n] = value
  let n = n + 1
end
let after = vector(4)
let n = 0
foreach node holdp1 holdn1 inp1 inn1
  let value = -1
  meas tran value find v($node) at=26.4n
  let after[n] = value
  let n = n + 1
end
if vecmin(before) < 0 or vecmin(after) < 0
  let failed = failed + 1
end
let held_change = (after[0] - after[1]) - (before[0] - before[1])
let input_change = (after[2] - after[3]) - (before[2] - before[3])

* pedestal: hold value 2 ns into the fourth hold phase against the input
let pedestal = vector(6)
let n = 0
foreach node xped1.holdp xped1.holdn xped2.holdp xped2.holdn xped3.holdp xped3.holdn
  let held = -1
  meas tran held find v($node) at=33n
  let pedestal[n] = held
  let n = n + 1
end
let n = 0
foreach node xped1.inp xped1.inn xped2.inp xped2.inn xped3.inp xped3.inn
  let input = -1
  meas tran input find v($node) at=33n
  if pedestal[n] < 0 or input < 0
    let failed = failed + 1
  end
  let pedestal[n] = pedestal[n] - input
  let n = n + 1
end

* differential gain at the same instant
let gain_nodes = vector(8)
let n = 0
foreach node xgain1.holdp xgain1.holdn xgain2.holdp xgain2.holdn xgain1.inp xgain1.inn xgain2.inp xgain2.inn
  let value = -1
  meas tran value find v($node) at=33n
  let gain_nodes[n] = value
  let n = n + 1
end
if vecmin(gain_nodes) < 0
  let failed = failed + 1
end
let held_span = (gain_nodes[0] - gain_nodes[1]) - (gain_nodes[2] - gain_nodes[3])
let input_span = (gain_nodes[4] - gain_nodes[5]) - (gain_nodes[6] - gain_nodes[7])

* on-resistance at the end of the fourth track phase
let ron = vector(6)
let n = 0
foreach node xron1.holdp xron1.holdn xron2.holdp xron2.holdn xron3.holdp xron3.holdn
  let held = -1
  meas tran held find v($node) at=30.95n
  let ron[n] = held
  let n = n + 1
end
let n = 0
foreach node xron1.inp xron1.inn xron2.inp xron2.inn xron3.inp xron3.inn
  let input = -1
  meas tran input find v($node) at=30.95n
  if ron[n] < 0 or input < 0
    let failed = failed + 1
  end
  let ron[n] = (input - ron[n]) / 20u
  let n = n + 1
end

if failed = 0
  let settle_ns = (tlast - tstart) * 1e9
  let track_ns = track * 1e9
  let residual_mv = residual * 1e3
  let feedthrough_pct = held_change / input_change * 100
  let pedestal_mv = vecmax(abs(pedestal)) * 1e3
  let pedestal_spread_mv = (vecmax(pedestal) - vecmin(pedestal)) * 1e3
  let gain_error_pct = (1 - held_span / input_span) * 100
  let ron_max_ohm = vecmax(ron)
  let td_ns = td * 1e9
  let trk_fall_ns = fall * 1e9
  let phi_edge_ps = vecmax(edges) * 1e12
  let phi_skew_ps = vecmax(skew) * 1e12
  echo "settle_ns = $&settle_ns"
  echo "track_ns = $&track_ns"
  echo "settle_residual_mv = $&residual_mv"
  echo "feedthrough_pct = $&feedthrough_pct"
  echo "pedestal_mv = $&pedestal_mv"
  echo "pedestal_spread_mv = $&pedestal_spread_mv"
  echo "gain_error_pct = $&gain_error_pct"
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "td_ns = $&td_ns"
  echo "trk_fall_ns = $&trk_fall_ns"
  echo "phi_edge_ps = $&phi_edge_ps"
  echo "phi_skew_ps = $&phi_skew_ps"
else
  echo "measure failures: $&failed"
end
.endc

.end
