flash_ladder reference recovery after full-scale steps and range changes

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.1
vrefn vrefn 0 0.7
ibias vdda ibias 20u

* input through 50 ohm: full scale of the 0.4 Vpp range up at 10.2 ns and down at 20.2 ns
* Each step lands just after a decision, as in the convert bench, so the T/H takes it when it starts
* to track and the kick of the flipping preamplifiers reaches the lines about 9 ns before the decision.
vinp inp_src 0 pwl(0 0.8 10.2n 0.8 10.3n 1.0 20.2n 1.0 20.3n 0.8)
vinn inn_src 0 pwl(0 1.0 10.2n 1.0 10.3n 0.8 20.2n 0.8 20.3n 1.0)
rinp inp_src vinp 50
rinn inn_src vinn 50

* clock, reset and range pin through 50 ohm
* clk rises at 5 ns and falls at 10 ns, so the comparators decide at 10, 20, ... 50 ns.
* The range pin changes 0.3 ns after the falling edges at 30 and 40 ns, inside t_d at every corner,
* so range_q loads it on the track edge just after. That edge is the one every change in the cycle
* waits for, so the ladder gets its least settling time, 10 ns - t_d - the range path.
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vddd})
vrange range_src 0 pwl(0 0 30.3n 0 30.4n {vddd} 40.3n {vddd} 40.4n 0)
rclk clk_src clk 50
rrst rst_src rst_n 50
rrange range_src range 50

* clock phases and T/H
xclock clk phi_trk phi_trk_b phi_rst clk_logic vddd 0 flash_clock
xth vinp vinn holdp holdn phi_trk phi_trk_b vdda 0 flash_th

* range flip-flop
* range_q follows the track edge by the library's 1 ns delay, a slow flip-flop's clock to output.
* A library that fails to load leaves range_q low, so its edge measures fail and no figure is printed.
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model range_logic d_cosim simulation="$ROOT/build/cosim/flash_range_cosim.so" delay=1n
abridge_in [clk_logic phi_trk rst_n range] [d_clk d_trk d_rst_n d_range] bridge_in
arange [d_clk d_trk d_rst_n d_range] [d_range_q d_code_range d_rst_sync_n] range_logic
abridge_out [d_range_q] [range_q] bridge_out

* ladder, bias, array and comparators
xladder vrefp vrefn range_q rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17
+ rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38
+ rp39 rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18
+ rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39
+ rn40 rn41 rn42 vdda 0 flash_ladder
xbias ibias vbn vbp vbc vdda 0 flash_bias
xarray holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19
+ rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40
+ rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20
+ rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41
+ rn42 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ range_q vbn vbp vdda 0 flash_preamp_array
xcmp1 op1 on1 phi_rst t1 tb1 vbc vdda 0 vddd 0 flash_comparator
xcmp2 op2 on2 phi_rst t2 tb2 vbc vdda 0 vddd 0 flash_comparator
xcmp3 op3 on3 phi_rst t3 tb3 vbc vdda 0 vddd 0 flash_comparator
xcmp4 op4 on4 phi_rst t4 tb4 vbc vdda 0 vddd 0 flash_comparator
xcmp5 op5 on5 phi_rst t5 tb5 vbc vdda 0 vddd 0 flash_comparator
xcmp6 op6 on6 phi_rst t6 tb6 vbc vdda 0 vddd 0 flash_comparator
xcmp7 op7 on7 phi_rst t7 tb7 vbc vdda 0 vddd 0 flash_comparator
xcmp8 op8 on8 phi_rst t8 tb8 vbc vdda 0 vddd 0 flash_comparator
xcmp9 op9 on9 phi_rst t9 tb9 vbc vdda 0 vddd 0 flash_comparator
xcmp10 op10 on10 phi_rst t10 tb10 vbc vdda 0 vddd 0 flash_comparator
xcmp11 op11 on11 phi_rst t11 tb11 vbc vdda 0 vddd 0 flash_comparator
xcmp12 op12 on12 phi_rst t12 tb12 vbc vdda 0 vddd 0 flash_comparator
xcmp13 op13 on13 phi_rst t13 tb13 vbc vdda 0 vddd 0 flash_comparator
xcmp14 op14 on14 phi_rst t14 tb14 vbc vdda 0 vddd 0 flash_comparator
xcmp15 op15 on15 phi_rst t15 tb15 vbc vdda 0 vddd 0 flash_comparator
xcmp16 op16 on16 phi_rst t16 tb16 vbc vdda 0 vddd 0 flash_comparator
xcmp17 op17 on17 phi_rst t17 tb17 vbc vdda 0 vddd 0 flash_comparator
xcmp18 op18 on18 phi_rst t18 tb18 vbc vdda 0 vddd 0 flash_comparator
xcmp19 op19 on19 phi_rst t19 tb19 vbc vdda 0 vddd 0 flash_comparator
xcmp20 op20 on20 phi_rst t20 tb20 vbc vdda 0 vddd 0 flash_comparator
xcmp21 op21 on21 phi_rst t21 tb21 vbc vdda 0 vddd 0 flash_comparator
xcmp22 op22 on22 phi_rst t22 tb22 vbc vdda 0 vddd 0 flash_comparator
xcmp23 op23 on23 phi_rst t23 tb23 vbc vdda 0 vddd 0 flash_comparator
xcmp24 op24 on24 phi_rst t24 tb24 vbc vdda 0 vddd 0 flash_comparator
xcmp25 op25 on25 phi_rst t25 tb25 vbc vdda 0 vddd 0 flash_comparator
xcmp26 op26 on26 phi_rst t26 tb26 vbc vdda 0 vddd 0 flash_comparator
xcmp27 op27 on27 phi_rst t27 tb27 vbc vdda 0 vddd 0 flash_comparator
xcmp28 op28 on28 phi_rst t28 tb28 vbc vdda 0 vddd 0 flash_comparator
xcmp29 op29 on29 phi_rst t29 tb29 vbc vdda 0 vddd 0 flash_comparator
xcmp30 op30 on30 phi_rst t30 tb30 vbc vdda 0 vddd 0 flash_comparator
xcmp31 op31 on31 phi_rst t31 tb31 vbc vdda 0 vddd 0 flash_comparator

* encoder inputs, wire and gate load estimate
cwt1 t1 0 5f
cwtb1 tb1 0 5f
cwt2 t2 0 5f
cwtb2 tb2 0 5f
cwt3 t3 0 5f
cwtb3 tb3 0 5f
cwt4 t4 0 5f
cwtb4 tb4 0 5f
cwt5 t5 0 5f
cwtb5 tb5 0 5f
cwt6 t6 0 5f
cwtb6 tb6 0 5f
cwt7 t7 0 5f
cwtb7 tb7 0 5f
cwt8 t8 0 5f
cwtb8 tb8 0 5f
cwt9 t9 0 5f
cwtb9 tb9 0 5f
cwt10 t10 0 5f
cwtb10 tb10 0 5f
cwt11 t11 0 5f
cwtb11 tb11 0 5f
cwt12 t12 0 5f
cwtb12 tb12 0 5f
cwt13 t13 0 5f
cwtb13 tb13 0 5f
cwt14 t14 0 5f
cwtb14 tb14 0 5f
cwt15 t15 0 5f
cwtb15 tb15 0 5f
cwt16 t16 0 5f
cwtb16 tb16 0 5f
cwt17 t17 0 5f
cwtb17 tb17 0 5f
cwt18 t18 0 5f
cwtb18 tb18 0 5f
cwt19 t19 0 5f
cwtb19 tb19 0 5f
cwt20 t20 0 5f
cwtb20 tb20 0 5f
cwt21 t21 0 5f
cwtb21 tb21 0 5f
cwt22 t22 0 5f
cwtb22 tb22 0 5f
cwt23 t23 0 5f
cwtb23 tb23 0 5f
cwt24 t24 0 5f
cwtb24 tb24 0 5f
cwt25 t25 0 5f
cwtb25 tb25 0 5f
cwt26 t26 0 5f
cwtb26 tb26 0 5f
cwt27 t27 0 5f
cwtb27 tb27 0 5f
cwt28 t28 0 5f
cwtb28 tb28 0 5f
cwt29 t29 0 5f
cwtb29 tb29 0 5f
cwt30 t30 0 5f
cwtb30 tb30 0 5f
cwt31 t31 0 5f
cwtb31 tb31 0 5f

.control
set num_threads=1

* ngspice cuts trtol to 1 for the range logic's d_cosim. At 7 the held error after a range change moved
* from 0.086 to 0.097 LSB at tt, at 2 it stays within 0.001 LSB of a run with a quarter of the largest
* step, in 17 % less CPU.
set xtrtol=2

save vdda vddd vrefp vrefn phi_trk phi_rst range_q holdp holdn vinp vinn
+ xladder.narrow_n xladder.narrow_p xladder.wide_n xladder.wide_p
+ rp6 rn6 rp7 rn7 rp8 rn8 rp9 rn9 rp10 rn10 rp11 rn11 rp12 rn12 rp13 rn13 rp14 rn14 rp15 rn15 rp16 rn16 rp17
+ rn17 rp18 rn18 rp19 rn19 rp20 rn20 rp21 rn21 rp22 rn22 rp23 rn23 rp24 rn24 rp25 rn25 rp26 rn26 rp27 rn27
+ rp28 rn28 rp29 rn29 rp30 rn30 rp31 rn31 rp32 rn32 rp33 rn33 rp34 rn34 rp35 rn35 rp36 rn36
+ xladder.tap1 xladder.tap2 xladder.tap3 xladder.tap4 xladder.tap5 xladder.tap6 xladder.tap7 xladder.tap8
+ xladder.tap9 xladder.tap10 xladder.tap11 xladder.tap12 xladder.tap13 xladder.tap14 xladder.tap15
+ xladder.tap16 xladder.tap17 xladder.tap18 xladder.tap19 xladder.tap20 xladder.tap21 xladder.tap22
+ xladder.tap23 xladder.tap24 xladder.tap25 xladder.tap26 xladder.tap27 xladder.tap28 xladder.tap29
+ xladder.tap30 xladder.tap31 xladder.tap32 xladder.tap33 xladder.tap34 xladder.tap35 xladder.tap36
+ xladder.tap37 xladder.tap38 xladder.tap39 xladder.tap40 xladder.tap41 xladder.tap42 xladder.tap43
+ xladder.tap44 xladder.tap45 xladder.tap46 xladder.tap47 xladder.tap48 xladder.tap49 xladder.tap50
+ xladder.tap51 xladder.tap52 xladder.tap53 xladder.tap54 xladder.tap55 xladder.tap56 xladder.tap57
+ xladder.tap58 xladder.tap59 xladder.tap60 xladder.tap61 xladder.tap62 xladder.tap63
tran 10p 50.5n 0 0.2n
let supply = v(vddd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let failed = 0

* settled references
* We take the settled value of each line from the operating point at t = 0. No current flows through
* the selectors at DC, so a settled line sits exactly on its tap in either range, and the tap
* voltages do not depend on the range. Each line is checked on its narrow tap there.
let tap_dc = vector(65)
let tap_dc[0] = v(vrefn)[0]
let tap_dc[64] = v(vrefp)[0]
foreach t 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let tap_dc[$t] = v(xladder.tap$t)[0]
end
let lsb_narrow = (tap_dc[64] - tap_dc[0]) / 32
let off_tap = 0
let j = 1
foreach slot 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let a = 16 + j
  if abs(v(rp$slot)[0] - tap_dc[a]) > 10u or abs(v(rn$slot)[0] - tap_dc[64 - a]) > 10u
    let off_tap = off_tap + 1
  end
  let j = j + 1
end
if off_tap > 0
  echo "$&off_tap lines are off their taps at the operating point"
  let failed = failed + 1
end

* threshold error of the 31 active slots at the decisions at 20, 30, 40 and 50 ns
* ref_p - ref_n of preamplifier j against the same difference of its settled taps, in the LSB of the
* range in use. The decisions follow the step up, the step down, the change to the wide range and
* the change back. A decision is taken where phi_rst falls through mid-rail.
let worst = vector(4) * 0
let worst_j = vector(4) * 0
let event = 0
foreach fall 2 3 4 5
  let wide = 0
  if event = 2
    let wide = 1
  end
  let lsb = lsb_narrow * (1 + wide)
  let decision = -1
  meas tran decision when v(phi_rst)=$&half fall=$fall
  if decision < 0
    let failed = failed + 1
  end
  let j = 1
  foreach slot 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
    let a = 16 + j
    if wide = 1
      let a = 2 * j
    end
    let line_p = -1
    let line_n = -1
    meas tran line_p find v(rp$slot) at=$&decision
    meas tran line_n find v(rn$slot) at=$&decision
    if line_p < 0 or line_n < 0
      let failed = failed + 1
    end
    let error = abs(line_p - line_n - tap_dc[a] + tap_dc[64 - a]) / lsb
    if error > worst[event]
      let worst[event] = error
      let worst_j[event] = j
    end
    let j = j + 1
  end
  let event = event + 1
end

* held input at the decisions after each range change
* The lines move while the T/H holds, and the preamplifier outputs that follow them pull the hold nodes
* through their input Cgd. The input is steady from 20.3 ns, so the held differential against the
* source at the decision is that disturbance, in the LSB of the range after the change.
let hold_errors = vector(2)
let change = 0
foreach fall 4 5
  let decision = -1
  meas tran decision when v(phi_rst)=$&half fall=$fall
  let held_p = -1
  let held_n = -1
  let source_p = -1
  let source_n = -1
  meas tran held_p find v(holdp) at=$&decision
  meas tran held_n find v(holdn) at=$&decision
  meas tran source_p find v(vinp) at=$&decision
  meas tran source_n find v(vinn) at=$&decision
  if decision < 0 or held_p < 0 or held_n < 0 or source_p < 0 or source_n < 0
    let failed = failed + 1
  end
  let lsb = lsb_narrow * (2 - change)
  let hold_errors[change] = abs(held_p - held_n - source_p + source_n) / lsb
  let change = change + 1
end

* range lines at the change to the wide range (from 30 ns) and back (from 40 ns)
* A line is off within 10 % of its off rail and starts to turn on when it leaves its rail by 10 %.
* The gap runs from the later line of the half that turns off to the earlier line of the half that
* turns on, and the path from the track edge that loads range_q to the last line of the second half.
let edges = vector(8)
let gaps = vector(2)
let paths = vector(2)
let windows = vector(2)
let change = 0
foreach start 30.3n 40.3n
  if change = 0
    set off_n_line = xladder.narrow_n
    set off_p_line = xladder.narrow_p
    set on_n_line = xladder.wide_n
    set on_p_line = xladder.wide_p
  else
    set off_n_line = xladder.wide_n
    set off_p_line = xladder.wide_p
    set on_n_line = xladder.narrow_n
    set on_p_line = xladder.narrow_p
  end
  let load = -1
  let range_edge = -1
  let off_n = -1
  let off_p = -1
  let on_n = -1
  let on_p = -1
  let done_n = -1
  let done_p = -1
  meas tran load when v(phi_trk)=$&half rise=1 from=$start
  meas tran range_edge when v(range_q)=$&half cross=1 from=$start
  meas tran off_n when v($off_n_line)=$&low fall=1 from=$start
  meas tran off_p when v($off_p_line)=$&high rise=1 from=$start
  meas tran on_n when v($on_n_line)=$&low rise=1 from=$start
  meas tran on_p when v($on_p_line)=$&high fall=1 from=$start
  meas tran done_n when v($on_n_line)=$&high rise=1 from=$start
  meas tran done_p when v($on_p_line)=$&low fall=1 from=$start
  let fall_n = -1
  let rise_p = -1
  let rise_n = -1
  let fall_p = -1
  meas tran fall_n trig v($off_n_line) val=$&high fall=1 td=$start targ v($off_n_line) val=$&low fall=1 td=$start
  meas tran rise_p trig v($off_p_line) val=$&low rise=1 td=$start targ v($off_p_line) val=$&high rise=1 td=$start
  meas tran rise_n trig v($on_n_line) val=$&low rise=1 td=$start targ v($on_n_line) val=$&high rise=1 td=$start
  meas tran fall_p trig v($on_p_line) val=$&high fall=1 td=$start targ v($on_p_line) val=$&low fall=1 td=$start
  let decision = -1
  let fall = 4 + change
  meas tran decision when v(phi_rst)=$&half fall=$&fall
  if load < 0 or range_edge < 0 or off_n < 0 or off_p < 0 or on_n < 0 or on_p < 0 or done_n < 0 or done_p < 0
    let failed = failed + 1
  end
  if fall_n < 0 or rise_p < 0 or rise_n < 0 or fall_p < 0 or decision < 0
    let failed = failed + 1
  end
  let edges[4 * change] = fall_n
  let edges[4 * change + 1] = rise_p
  let edges[4 * change + 2] = rise_n
  let edges[4 * change + 3] = fall_p
  let first_on = (on_n + on_p - abs(on_n - on_p)) / 2
  let last_off = (off_n + off_p + abs(off_n - off_p)) / 2
  let last_done = (done_n + done_p + abs(done_n - done_p)) / 2
  let gaps[change] = first_on - last_off
  let paths[change] = last_done - load
  let windows[change] = decision - last_done
  let change = change + 1
end

if failed = 0
  let step_up_error_lsb = worst[0]
  let step_down_error_lsb = worst[1]
  let to_wide_error_lsb = worst[2]
  let to_narrow_error_lsb = worst[3]
  let ref_error_lsb = vecmax(worst)
  let range_edge_ns = vecmax(edges) * 1e9
  let range_bbm_ns = vecmin(gaps) * 1e9
  let range_path_ns = vecmax(paths) * 1e9
  let settle_window_ns = vecmin(windows) * 1e9
  let range_hold_error_lsb = vecmax(hold_errors)
  echo "worst preamplifier j, step up, step down, to wide, to narrow: $&worst_j"
  echo "step_up_error_lsb = $&step_up_error_lsb"
  echo "step_down_error_lsb = $&step_down_error_lsb"
  echo "to_wide_error_lsb = $&to_wide_error_lsb"
  echo "to_narrow_error_lsb = $&to_narrow_error_lsb"
  echo "ref_error_lsb = $&ref_error_lsb"
  echo "range_hold_error_lsb = $&range_hold_error_lsb"
  echo "range_edge_ns = $&range_edge_ns"
  echo "range_bbm_ns = $&range_bbm_ns"
  echo "range_path_ns = $&range_path_ns"
  echo "settle_window_ns = $&settle_window_ns"
else
  echo "ladder bench: $&failed checks failed, no figures"
end
.endc

.end
