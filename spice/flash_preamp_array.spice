* flash_preamp_array: 43 resistively averaged preamplifiers with 6 dummies a side

* unit preamplifier
* Pair a compares holdp with ref_p and pair b holdn with ref_n. The drains cross, so
* op - on = gm R0 [(holdp - ref_p) - (holdn - ref_n)] and each pair is balanced at its own crossing.
* A cascode on each crossed drain node keeps the input devices' drains, their Cgd and their metal
* off the outputs, and keeps the outputs' swing off the hold and reference gates.
.subckt flash_preamp_unit inp refp inn refn op on vbn vbp vcas vdda vssa

* input pairs
* 47 uA each at 2.9 uA/um: gm/ID near 13 (ss_hot table, L 0.5).
* WL 8 um2 keeps the four devices near 3.5 mV of the 4.2 mV raw offset.
xa1 onx inp taila vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xa2 opx refp taila vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xb1 opx inn tailb vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xb2 onx refn tailb vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* cascodes
* 94 uA each, W 8 in two fingers with one shared drain. Each output now carries one cascode's drain
* and Cgd in place of two input drains, their Cgd and two neutralization caps, about 23 fF on the schematic.
* lvt at L 0.35 keeps Vgs near 0.87 V with the body effect (ss_hot), so vcas = 11/12 vdda holds the
* input drains near 0.7 V: above 1.09 V - Vt for the pair on the highest crossing of the wide range,
* and about 0.5 V below the lowest output common mode (1.21 V at ss_cold over mismatch).
xcn on vcas onx vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp op vcas opx vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output clamps
* A full-scale input steers 188 uA into one output, which R0 and its bleeder cannot supply, so that
* output falls until the cascode and the input devices sit in triode, and it recovers too slowly for
* the next sample: 7.3 mV of held error after a full-scale step at ss_cold. Each clamp follows vcas
* and catches its output about one Vgs below it. At the output CM it sits 0.2 to 0.4 V below its
* threshold and costs 0.3 % of the gain at ss_hot. At ss_hot W 4 leaves 0.6 mV of held error, W 2
* 1.0 mV and W 1 3.1 mV.
xkn vdda vcas on vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp vdda vcas op vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails
* 94 uA at 0.83 uA/um, gm/ID 20 and Vdsat 70 mV (ss_cold table, L 1). A pair on the 0.70 V tap
* leaves its tail only 66 mV at ss_cold, so the tails run in weak inversion.
xta taila vbn vssa vssa sky130_fd_pr__nfet_01v8 w=112.32 l=1 nf=8 ad=16.29 as=20.36 pd=114.64 ps=143.3
xtb tailb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=112.32 l=1 nf=8 ad=16.29 as=20.36 pd=114.64 ps=143.3

* loads
* R0 is 18 kohm at tt and 22 kohm at ss_hot. With the cascodes, r_out is the bleeder's alone, near
* 70 kohm, so R0 || r_out sets a gain near 9 at ss_hot with R0 0.78 of its uncascoded value.
xr0p vdda op vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xr0n vdda on vssa sky130_fd_pr__res_high_po w=0.35 l=17.68

* bleeders
* About 77 uA of each load's 94 uA, which leaves R0 a drop near 0.37 V at ss_hot. A bleeder is 3.65
* times the bias diode (3.83 before the cascodes), so that the lower R0 carries more current and the
* output CM stays near 1.32 V at ss_hot.
* gm/ID 8 at 2.7 uA/um and Vdsat 0.22 V (ss_hot table, L 0.5). The output CM follows the small
* difference between tail and bleeder currents, so both lines come from the same bias input.
xbp op vbp vdda vdda sky130_fd_pr__pfet_01v8 w=28.6 l=0.5 nf=2 ad=4.147 as=8.294 pd=29.18 ps=58.36
xbn on vbp vdda vdda sky130_fd_pr__pfet_01v8 w=28.6 l=0.5 nf=2 ad=4.147 as=8.294 pd=29.18 ps=58.36

.ends flash_preamp_unit

* averaging link
* ry alone gives R1 = 1.28 R0 in the 0.8 Vpp range, which keeps transitions 1 and 31 within 0.17 LSB
* there (linearity, two samples at each corner). With sel low (0.4 Vpp range) the rx branch brings R1
* to 0.385 R0 (python/averaging.py). The links kept their lengths when the cascodes shortened R0,
* because r_out rose with them: against the whole output load R0 || r_out, near 16.5 kohm at ss_hot,
* R1 is still 0.5 in the 0.4 Vpp range, for an ECF near 2.3.
* The switch is a lone pfet because the outputs sit at 1.25 to 1.6 V, where an nfet would not
* conduct. Its 1 to 3 kohm is part of the rx branch, split around it so the link is symmetric.
.subckt flash_preamp_link a b sel vdda vssa
xry a b vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrxa a ma vssa sky130_fd_pr__res_high_po w=0.35 l=3.717
xsw ma sel mb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxb mb b vssa sky130_fd_pr__res_high_po w=0.35 l=3.717
.ends flash_preamp_link

.subckt flash_preamp_array
+ holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20
+ rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41
+ rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21
+ rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 op1
+ op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24
+ op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 range vbn vbp vdda vssa

* range buffer
* sel follows range, low in the 0.4 Vpp range. It drives the 84 link switches and the line along the
* row, about 0.7 pF, so it tapers by three to four a stage to keep its edges near 0.2 ns (0.23 ns rising
* at ss_hot and ss_cold) against the 0.5 ns allowed.
xi1p range_b range vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n range_b range vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p range_d range_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2n range_d range_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi3p sel_b range_d vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi3n sel_b range_d vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4p sel sel_b vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xi4n sel sel_b vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* cascode bias
* vcas = 11/12 vdda from twelve units as long as the averaging links' ry, 6.5 uA at tt. The cascodes draw no gate current and
* their Cgd currents cancel between op and on, so a divider and 1 pF hold it through kickback.
xrv0 vdda vcas vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv1 vcas v1 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv2 v1 v2 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv3 v2 v3 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv4 v3 v4 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv5 v4 v5 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv6 v5 v6 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv7 v6 v7 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv8 v7 v8 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv9 v8 v9 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv10 v9 v10 vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xrv11 v10 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22.67
xcv vcas vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* preamplifiers, slot k is j = k - 5; slots 0 to 5 and 37 to 42 are dummies
xp0 holdp rp0 holdn rn0 dp0 dn0 vbn vbp vcas vdda vssa flash_preamp_unit
xp1 holdp rp1 holdn rn1 dp1 dn1 vbn vbp vcas vdda vssa flash_preamp_unit
xp2 holdp rp2 holdn rn2 dp2 dn2 vbn vbp vcas vdda vssa flash_preamp_unit
xp3 holdp rp3 holdn rn3 dp3 dn3 vbn vbp vcas vdda vssa flash_preamp_unit
xp4 holdp rp4 holdn rn4 dp4 dn4 vbn vbp vcas vdda vssa flash_preamp_unit
xp5 holdp rp5 holdn rn5 dp5 dn5 vbn vbp vcas vdda vssa flash_preamp_unit
xp6 holdp rp6 holdn rn6 op1 on1 vbn vbp vcas vdda vssa flash_preamp_unit
xp7 holdp rp7 holdn rn7 op2 on2 vbn vbp vcas vdda vssa flash_preamp_unit
xp8 holdp rp8 holdn rn8 op3 on3 vbn vbp vcas vdda vssa flash_preamp_unit
xp9 holdp rp9 holdn rn9 op4 on4 vbn vbp vcas vdda vssa flash_preamp_unit
xp10 holdp rp10 holdn rn10 op5 on5 vbn vbp vcas vdda vssa flash_preamp_unit
xp11 holdp rp11 holdn rn11 op6 on6 vbn vbp vcas vdda vssa flash_preamp_unit
xp12 holdp rp12 holdn rn12 op7 on7 vbn vbp vcas vdda vssa flash_preamp_unit
xp13 holdp rp13 holdn rn13 op8 on8 vbn vbp vcas vdda vssa flash_preamp_unit
xp14 holdp rp14 holdn rn14 op9 on9 vbn vbp vcas vdda vssa flash_preamp_unit
xp15 holdp rp15 holdn rn15 op10 on10 vbn vbp vcas vdda vssa flash_preamp_unit
xp16 holdp rp16 holdn rn16 op11 on11 vbn vbp vcas vdda vssa flash_preamp_unit
xp17 holdp rp17 holdn rn17 op12 on12 vbn vbp vcas vdda vssa flash_preamp_unit
xp18 holdp rp18 holdn rn18 op13 on13 vbn vbp vcas vdda vssa flash_preamp_unit
xp19 holdp rp19 holdn rn19 op14 on14 vbn vbp vcas vdda vssa flash_preamp_unit
xp20 holdp rp20 holdn rn20 op15 on15 vbn vbp vcas vdda vssa flash_preamp_unit
xp21 holdp rp21 holdn rn21 op16 on16 vbn vbp vcas vdda vssa flash_preamp_unit
xp22 holdp rp22 holdn rn22 op17 on17 vbn vbp vcas vdda vssa flash_preamp_unit
xp23 holdp rp23 holdn rn23 op18 on18 vbn vbp vcas vdda vssa flash_preamp_unit
xp24 holdp rp24 holdn rn24 op19 on19 vbn vbp vcas vdda vssa flash_preamp_unit
xp25 holdp rp25 holdn rn25 op20 on20 vbn vbp vcas vdda vssa flash_preamp_unit
xp26 holdp rp26 holdn rn26 op21 on21 vbn vbp vcas vdda vssa flash_preamp_unit
xp27 holdp rp27 holdn rn27 op22 on22 vbn vbp vcas vdda vssa flash_preamp_unit
xp28 holdp rp28 holdn rn28 op23 on23 vbn vbp vcas vdda vssa flash_preamp_unit
xp29 holdp rp29 holdn rn29 op24 on24 vbn vbp vcas vdda vssa flash_preamp_unit
xp30 holdp rp30 holdn rn30 op25 on25 vbn vbp vcas vdda vssa flash_preamp_unit
xp31 holdp rp31 holdn rn31 op26 on26 vbn vbp vcas vdda vssa flash_preamp_unit
xp32 holdp rp32 holdn rn32 op27 on27 vbn vbp vcas vdda vssa flash_preamp_unit
xp33 holdp rp33 holdn rn33 op28 on28 vbn vbp vcas vdda vssa flash_preamp_unit
xp34 holdp rp34 holdn rn34 op29 on29 vbn vbp vcas vdda vssa flash_preamp_unit
xp35 holdp rp35 holdn rn35 op30 on30 vbn vbp vcas vdda vssa flash_preamp_unit
xp36 holdp rp36 holdn rn36 op31 on31 vbn vbp vcas vdda vssa flash_preamp_unit
xp37 holdp rp37 holdn rn37 dp37 dn37 vbn vbp vcas vdda vssa flash_preamp_unit
xp38 holdp rp38 holdn rn38 dp38 dn38 vbn vbp vcas vdda vssa flash_preamp_unit
xp39 holdp rp39 holdn rn39 dp39 dn39 vbn vbp vcas vdda vssa flash_preamp_unit
xp40 holdp rp40 holdn rn40 dp40 dn40 vbn vbp vcas vdda vssa flash_preamp_unit
xp41 holdp rp41 holdn rn41 dp41 dn41 vbn vbp vcas vdda vssa flash_preamp_unit
xp42 holdp rp42 holdn rn42 dp42 dn42 vbn vbp vcas vdda vssa flash_preamp_unit

* averaging chain
xlp0 dp0 dp1 sel vdda vssa flash_preamp_link
xln0 dn0 dn1 sel vdda vssa flash_preamp_link
xlp1 dp1 dp2 sel vdda vssa flash_preamp_link
xln1 dn1 dn2 sel vdda vssa flash_preamp_link
xlp2 dp2 dp3 sel vdda vssa flash_preamp_link
xln2 dn2 dn3 sel vdda vssa flash_preamp_link
xlp3 dp3 dp4 sel vdda vssa flash_preamp_link
xln3 dn3 dn4 sel vdda vssa flash_preamp_link
xlp4 dp4 dp5 sel vdda vssa flash_preamp_link
xln4 dn4 dn5 sel vdda vssa flash_preamp_link
xlp5 dp5 op1 sel vdda vssa flash_preamp_link
xln5 dn5 on1 sel vdda vssa flash_preamp_link
xlp6 op1 op2 sel vdda vssa flash_preamp_link
xln6 on1 on2 sel vdda vssa flash_preamp_link
xlp7 op2 op3 sel vdda vssa flash_preamp_link
xln7 on2 on3 sel vdda vssa flash_preamp_link
xlp8 op3 op4 sel vdda vssa flash_preamp_link
xln8 on3 on4 sel vdda vssa flash_preamp_link
xlp9 op4 op5 sel vdda vssa flash_preamp_link
xln9 on4 on5 sel vdda vssa flash_preamp_link
xlp10 op5 op6 sel vdda vssa flash_preamp_link
xln10 on5 on6 sel vdda vssa flash_preamp_link
xlp11 op6 op7 sel vdda vssa flash_preamp_link
xln11 on6 on7 sel vdda vssa flash_preamp_link
xlp12 op7 op8 sel vdda vssa flash_preamp_link
xln12 on7 on8 sel vdda vssa flash_preamp_link
xlp13 op8 op9 sel vdda vssa flash_preamp_link
xln13 on8 on9 sel vdda vssa flash_preamp_link
xlp14 op9 op10 sel vdda vssa flash_preamp_link
xln14 on9 on10 sel vdda vssa flash_preamp_link
xlp15 op10 op11 sel vdda vssa flash_preamp_link
xln15 on10 on11 sel vdda vssa flash_preamp_link
xlp16 op11 op12 sel vdda vssa flash_preamp_link
xln16 on11 on12 sel vdda vssa flash_preamp_link
xlp17 op12 op13 sel vdda vssa flash_preamp_link
xln17 on12 on13 sel vdda vssa flash_preamp_link
xlp18 op13 op14 sel vdda vssa flash_preamp_link
xln18 on13 on14 sel vdda vssa flash_preamp_link
xlp19 op14 op15 sel vdda vssa flash_preamp_link
xln19 on14 on15 sel vdda vssa flash_preamp_link
xlp20 op15 op16 sel vdda vssa flash_preamp_link
xln20 on15 on16 sel vdda vssa flash_preamp_link
xlp21 op16 op17 sel vdda vssa flash_preamp_link
xln21 on16 on17 sel vdda vssa flash_preamp_link
xlp22 op17 op18 sel vdda vssa flash_preamp_link
xln22 on17 on18 sel vdda vssa flash_preamp_link
xlp23 op18 op19 sel vdda vssa flash_preamp_link
xln23 on18 on19 sel vdda vssa flash_preamp_link
xlp24 op19 op20 sel vdda vssa flash_preamp_link
xln24 on19 on20 sel vdda vssa flash_preamp_link
xlp25 op20 op21 sel vdda vssa flash_preamp_link
xln25 on20 on21 sel vdda vssa flash_preamp_link
xlp26 op21 op22 sel vdda vssa flash_preamp_link
xln26 on21 on22 sel vdda vssa flash_preamp_link
xlp27 op22 op23 sel vdda vssa flash_preamp_link
xln27 on22 on23 sel vdda vssa flash_preamp_link
xlp28 op23 op24 sel vdda vssa flash_preamp_link
xln28 on23 on24 sel vdda vssa flash_preamp_link
xlp29 op24 op25 sel vdda vssa flash_preamp_link
xln29 on24 on25 sel vdda vssa flash_preamp_link
xlp30 op25 op26 sel vdda vssa flash_preamp_link
xln30 on25 on26 sel vdda vssa flash_preamp_link
xlp31 op26 op27 sel vdda vssa flash_preamp_link
xln31 on26 on27 sel vdda vssa flash_preamp_link
xlp32 op27 op28 sel vdda vssa flash_preamp_link
xln32 on27 on28 sel vdda vssa flash_preamp_link
xlp33 op28 op29 sel vdda vssa flash_preamp_link
xln33 on28 on29 sel vdda vssa flash_preamp_link
xlp34 op29 op30 sel vdda vssa flash_preamp_link
xln34 on29 on30 sel vdda vssa flash_preamp_link
xlp35 op30 op31 sel vdda vssa flash_preamp_link
xln35 on30 on31 sel vdda vssa flash_preamp_link
xlp36 op31 dp37 sel vdda vssa flash_preamp_link
xln36 on31 dn37 sel vdda vssa flash_preamp_link
xlp37 dp37 dp38 sel vdda vssa flash_preamp_link
xln37 dn37 dn38 sel vdda vssa flash_preamp_link
xlp38 dp38 dp39 sel vdda vssa flash_preamp_link
xln38 dn38 dn39 sel vdda vssa flash_preamp_link
xlp39 dp39 dp40 sel vdda vssa flash_preamp_link
xln39 dn39 dn40 sel vdda vssa flash_preamp_link
xlp40 dp40 dp41 sel vdda vssa flash_preamp_link
xln40 dn40 dn41 sel vdda vssa flash_preamp_link
xlp41 dp41 dp42 sel vdda vssa flash_preamp_link
xln41 dn41 dn42 sel vdda vssa flash_preamp_link

* cross-connected termination
* One link joins op and on of each end slot (slots 0 and 42). The network then sees beyond each end
* a mirror-image neighbour with the opposite output.
xlt0 dp0 dn0 sel vdda vssa flash_preamp_link
xlt1 dp42 dn42 sel vdda vssa flash_preamp_link

.ends flash_preamp_array
