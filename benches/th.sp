* flash_th and flash_clock testbench, loaded by the preamplifier array

* clk high 5.5 ns of 10 ns, so the track window is the short 4.5 ns phase
.param tp=10n thigh=5.5n trise=1n
.param itest=20u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
vrefp vrefp 0 1.1
vrefn vrefn 0 0.7
ibias vdda ibias 20u

* wide range, whose taps span the whole 0.7 to 1.1 V input swing
vrange range 0 {vddd}

* clock source with 100 ps edges and 50 ohm
vclk clk_src 0 pulse(0 {vddd} {trise} 100p 100p {thigh-100p} {tp})
rclk clk_src clk 50

* input schedule
* Full-scale step 1 ns into the second hold phase, as in the convert bench, then the same level for a
* second cycle as the settled reference. Each pedestal level is then held for two cycles and read on
* the second, because the preamplifier outputs are still settling after the first sampling edge and
* pull the floating hold node by up to 2 mV through their Cgd. Levels change during t_d, after the
* hold value before them has been read.
*   sampled at   21 ns  step to 1.1 / 0.7    31 ns  1.1 / 0.7
*             41, 51 ns  1.0 / 0.8        61, 71 ns  0.85 / 0.95    81, 91 ns  0.8 / 1.0
*           101, 111 ns  0.75 / 1.05    121, 131 ns  0.65 / 1.15
vsp src_p 0 pwl(0 0.7 12n 0.7 12.1n 1.1 36.7n 1.1 36.8n 1.0 56.7n 1.0 56.8n 0.85
+ 76.7n 0.85 76.8n 0.8 96.7n 0.8 96.8n 0.75 116.7n 0.75 116.8n 0.65)
vsn src_n 0 pwl(0 1.1 12n 1.1 12.1n 0.7 36.7n 0.7 36.8n 0.8 56.7n 0.8 56.8n 0.95
+ 76.7n 0.95 76.8n 1.0 96.7n 1.0 96.8n 1.05 116.7n 1.05 116.8n 1.15)
rsp src_p inp 50
rsn src_n inn 50
berr err 0 v=abs(v(holdp) - v(holdn) - v(src_p) + v(src_n))

xclk clk trk trkb phi_rst clk_logic vddd 0 flash_clock
xth inp inn holdp holdn trk trkb vdda 0 flash_th
xbias ibias vbn vbp vbc vdda 0 flash_bias

* hold nodes into the array on its own ladder
* The comparators are left out. In a 32 ns run at tt they added 70 % to the CPU time and about
* 0.5 mV to the held error after the full-scale step, so the residual here reads low by that much.
xlad vrefp vrefn range rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18
+ rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39
+ rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40
+ rn41 rn42 vdda 0 flash_ladder
xarr holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19
+ rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40
+ rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20
+ rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41
+ rn42 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 range vbn vbp vdda 0
+ flash_preamp_array


* on-resistance: 20 uA drawn from each hold node, read at the end of a track phase
* R_on is a DC figure, so these stages carry only their own hold capacitors.
.subckt ron_stage clk vdda vddd level_p=0.9 level_n=0.9
vp src_p 0 {level_p}
vn src_n 0 {level_n}
rp src_p inp 50
rn src_n inn 50
xclk clk trk trkb rst log vddd 0 flash_clock
xth inp inn holdp holdn trk trkb vdda 0 flash_th
idrawp holdp 0 {itest}
idrawn holdn 0 {itest}
.ends
xron1 clk vdda vddd ron_stage level_p=0.65 level_n=1.15
xron2 clk vdda vddd ron_stage level_p=0.75 level_n=1.05
xron3 clk vdda vddd ron_stage level_p=0.85 level_n=0.95

.control
set num_threads=1

* KLU gives the same figures as the default solver here in about half the CPU time.
option klu

* At the default trtol of 7 the pedestal and the phase edges moved with the largest step (pedestal
* 0.36, 0.72 and 0.87 mV at 50, 20 and 10 ps, tt). With trtol 1 a largest step of 50, 100 or 200 ps
* agrees with the 10 ps run within 0.03 mV and 1 ps, and 200 ps took 10 to 20 % more CPU than 50 ps at 7.
option trtol=1
save v(half) v(clk) v(trk) v(trkb) v(err) v(holdp) v(holdn) v(inp) v(inn)
+ v(xron1.holdp) v(xron1.holdn) v(xron2.holdp) v(xron2.holdn) v(xron3.holdp) v(xron3.holdn)
+ v(xron1.inp) v(xron1.inn) v(xron2.inp) v(xron2.inn) v(xron3.inp) v(xron3.inn)
tran 10p 136n 0 200p
let half = v(half)[0]
let full = 2 * half
let low10 = 0.1 * full
let high90 = 0.9 * full
let failed = 0

* clock phases, third cycle: clk rises at 21 ns and falls at 26.5 ns
let td = -1
let track = -1
let fall = -1
meas tran td trig v(clk) val=$&half fall=3 targ v(trk) val=$&half rise=3
meas tran track trig v(trk) val=$&half rise=3 targ v(trk) val=$&half fall=4
meas tran fall trig v(clk) val=$&half rise=3 targ v(trk) val=$&half fall=3
let skew = vector(2)
let s1 = 1
let s2 = 1
meas tran s1 trig v(trk) val=$&half rise=3 targ v(trkb) val=$&half fall=3
meas tran s2 trig v(trk) val=$&half fall=3 targ v(trkb) val=$&half rise=3
let skew[0] = abs(s1)
let skew[1] = abs(s2)
let edges = vector(4)
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
meas tran e1 trig v(trk) val=$&low10 rise=3 targ v(trk) val=$&high90 rise=3
meas tran e2 trig v(trk) val=$&high90 fall=3 targ v(trk) val=$&low10 fall=3
meas tran e3 trig v(trkb) val=$&low10 rise=3 targ v(trkb) val=$&high90 rise=3
meas tran e4 trig v(trkb) val=$&high90 fall=3 targ v(trkb) val=$&low10 fall=3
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
* A step that has not settled by the edge has no settling time, so settle_ns is left out and
* settle_residual_mv carries the miss. An error that only just reaches 1.25 mV at the edge can leave
* the search with no crossing, which counts the same way.
let tstart = -1
let tclk = -1
meas tran tstart when v(trk)=$&half rise=2
meas tran tclk when v(clk)=$&half rise=3
if tstart < 0 or tclk < 0
  let failed = failed + 1
end
let error_at_edge = -1
meas tran error_at_edge find v(err) at=$&tclk
if error_at_edge < 0
  let failed = failed + 1
end
let settled = 0
let tlast = -1
if error_at_edge >= 0 and error_at_edge < 1.25m
  meas tran tlast when v(err)=1.25m fall=last from=$&tstart to=$&tclk
  if tlast > 0
    let settled = 1
  end
end
if settled = 0
  let edge_mv = error_at_edge * 1e3
  echo "no settling time before the clock edge: $&edge_mv mV left"
end

* hold node at each sampling edge and 4.5 ns into the hold phase that follows, 21 to 131 ns
let tracked = vector(24)
let held = vector(24)
let source = vector(24)
let k = 0
while k < 12
  let edge = 21.05e-9 + k * 10e-9
  let late = edge + 4.5e-9
  let side = 0
  foreach node holdp holdn
    let index = 2 * k + side
    let value = -1
    meas tran value find v($node) at=$&edge
    let tracked[index] = value
    let value = -1
    meas tran value find v($node) at=$&late
    let held[index] = value
    let side = side + 1
  end
  let side = 0
  foreach node inp inn
    let index = 2 * k + side
    let value = -1
    meas tran value find v($node) at=$&edge
    let source[index] = value
    let side = side + 1
  end
  let k = k + 1
end
if vecmin(tracked) < 0 or vecmin(held) < 0 or vecmin(source) < 0
  let failed = failed + 1
end

* settling residual: the held step against the same level held after a settled cycle
let residual = abs((held[0] - held[1]) - (held[2] - held[3]))

* hold feedthrough: held differential before the step and at the end of the same hold phase
let before = vector(4)
let n = 0
foreach node holdp holdn inp inn
  let value = -1
  meas tran value find v($node) at=11.9n
  let before[n] = value
  let n = n + 1
end
let after = vector(4)
let n = 0
foreach node holdp holdn inp inn
  let value = -1
  meas tran value find v($node) at=16.4n
  let after[n] = value
  let n = n + 1
end
if vecmin(before) < 0 or vecmin(after) < 0
  let failed = failed + 1
end
let held_change = (after[0] - after[1]) - (before[0] - before[1])
let input_change = (after[2] - after[3]) - (before[2] - before[3])

* pedestal of each settled level (odd cycles), against the hold node at its own sampling edge
let pedestal = vector(12)
let n = 0
while n < 6
  let index = 4 * n + 2
  let pedestal[2 * n] = held[index] - tracked[index]
  let pedestal[2 * n + 1] = held[index + 1] - tracked[index + 1]
  let n = n + 1
end

* differential gain over 1.0 / 0.8 (cycle 3) and 0.8 / 1.0 (cycle 7)
let held_span = (held[6] - held[7]) - (held[14] - held[15])
let tracked_span = (tracked[6] - tracked[7]) - (tracked[14] - tracked[15])
let input_span = (source[6] - source[7]) - (source[14] - source[15])

* on-resistance at the end of the fourth track phase
let ron = vector(6)
let n = 0
foreach node xron1.holdp xron1.holdn xron2.holdp xron2.holdn xron3.holdp xron3.holdn
  let value = -1
  meas tran value find v($node) at=30.95n
  let ron[n] = value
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
  let gain_error_pct = (tracked_span - held_span) / input_span * 100
  let ron_max_ohm = vecmax(ron)
  let td_ns = td * 1e9
  let trk_fall_ns = fall * 1e9
  let phi_edge_ps = vecmax(edges) * 1e12
  let phi_skew_ps = vecmax(skew) * 1e12
  if settled = 1
    echo "settle_ns = $&settle_ns"
  end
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
