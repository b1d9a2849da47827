* flash_ladder: 64-segment reference ladder with 2:1 range selectors

* 2:1 tap selector, one per reference line
* The gates carry only gate charge, so their size is set by how fast a reference line recovers
* from the preamplifier's kickback. At ss_cold both devices are near cut-off at mid-rail: a
* regular pfet gave 120 kohm at 0.95 V, and the lines kept the last sample for several ns.
* The lvt pair below is 5 kohm worst there, 0.3 ns into about 60 fF.
* Each half has its own nfet and pfet gate lines, so one half can open before the other closes.
.subckt flash_ladder_sel out narrow wide narrow_n narrow_p wide_n wide_p vdda vssa
xnn out narrow_n narrow vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp out narrow_p narrow vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn out wide_n wide vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwp out wide_p wide vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends flash_ladder_sel

.subckt flash_ladder_inv a y vdda vssa wn=0.42 wp=0.84 nlength=0.15 plength=0.15
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_ladder_inv

.subckt flash_ladder_nand3 a b c y vdda vssa wn=1.5 wp=1
xn1 y a mid1 vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 mid1 b mid2 vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 mid2 c vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_ladder_nand3

.subckt flash_ladder
+ vrefp vrefn range rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17
+ rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36
+ rp37 rp38 rp39 rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14
+ rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33
+ rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 vdda vssa

* range drivers
* narrow_n and wide_n drive the nfet gates (high is on), narrow_p and wide_p the pfet gates (low is
* on). Each line carries 86 selector gates and its wire along the array, about 0.4 pF on an nfet
* line and 1.4 pF on a pfet line, so the last stages are sized for 10-90 % edges near 0.25 ns at
* ss_hot and ss_cold, half of the 0.5 ns allowed.
xrangeb range range_b vdda vssa flash_ladder_inv wn=1 wp=2

* break before make
* A half turns on only when both gate lines of the other half are off, which keeps the selectors
* from joining a narrow tap to a wide one. The nfet lines are sensed through inverters, the pfet
* lines directly by the NAND of the other half. The gap is 0.08 to 0.15 ns over the corners.
xnarrow_req range_b wide_n_off wide_p narrow_req_b vdda vssa flash_ladder_nand3 wn=4 wp=4
xwide_req range narrow_n_off narrow_p wide_req_b vdda vssa flash_ladder_nand3 wn=4 wp=4
xnarrow_sense narrow_n narrow_n_off vdda vssa flash_ladder_inv wn=0.42 wp=1
xwide_sense wide_n wide_n_off vdda vssa flash_ladder_inv wn=0.42 wp=1

* narrow half
xnarrow_n narrow_req_b narrow_n vdda vssa flash_ladder_inv wn=8 wp=16
xnarrow_go narrow_req_b narrow_go vdda vssa flash_ladder_inv wn=4 wp=8
xnarrow_p narrow_go narrow_p vdda vssa flash_ladder_inv wn=24 wp=48

* wide half
xwide_n wide_req_b wide_n vdda vssa flash_ladder_inv wn=8 wp=16
xwide_go wide_req_b wide_go vdda vssa flash_ladder_inv wn=4 wp=8
xwide_p wide_go wide_p vdda vssa flash_ladder_inv wn=24 wp=48

* wire estimates, gate lines along the array
cw_narrow_n narrow_n vssa 100f
cw_narrow_p narrow_p vssa 100f
cw_wide_n wide_n vssa 100f
cw_wide_p wide_p vssa 100f

* ladder, tap 0 at vrefn
* res_high_po 11.46 x 0.5 is about 50 ohm (tt), 3.2 kohm and 125 uA end to end. After a range change
* every line moves by up to 94 mV and settles through the ladder's odd mode (tap x against tap
* 64 - x). The lines must be close to their taps by the sampling edge, about 3 ns after they switch
* at ss, and not only by the decision, because the preamplifier outputs that follow them in the hold
* phase pull the held sample through the input Cgd. At 101 ohm that left 0.89 LSB on the first sample
* after a change at ss_cold, so R_u sits at half the planned 100 ohm floor. The wider body matches
* better than the 101 ohm segment did (1.6 % sigma, mostly the heads).
xr0 vrefn tap1 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr1 tap1 tap2 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr2 tap2 tap3 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr3 tap3 tap4 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr4 tap4 tap5 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr5 tap5 tap6 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr6 tap6 tap7 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr7 tap7 tap8 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr8 tap8 tap9 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr9 tap9 tap10 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr10 tap10 tap11 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr11 tap11 tap12 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr12 tap12 tap13 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr13 tap13 tap14 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr14 tap14 tap15 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr15 tap15 tap16 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr16 tap16 tap17 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr17 tap17 tap18 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr18 tap18 tap19 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr19 tap19 tap20 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr20 tap20 tap21 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr21 tap21 tap22 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr22 tap22 tap23 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr23 tap23 tap24 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr24 tap24 tap25 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr25 tap25 tap26 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr26 tap26 tap27 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr27 tap27 tap28 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr28 tap28 tap29 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr29 tap29 tap30 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr30 tap30 tap31 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr31 tap31 tap32 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr32 tap32 tap33 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr33 tap33 tap34 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr34 tap34 tap35 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr35 tap35 tap36 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr36 tap36 tap37 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr37 tap37 tap38 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr38 tap38 tap39 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr39 tap39 tap40 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr40 tap40 tap41 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr41 tap41 tap42 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr42 tap42 tap43 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr43 tap43 tap44 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr44 tap44 tap45 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr45 tap45 tap46 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr46 tap46 tap47 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr47 tap47 tap48 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr48 tap48 tap49 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr49 tap49 tap50 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr50 tap50 tap51 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr51 tap51 tap52 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr52 tap52 tap53 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr53 tap53 tap54 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr54 tap54 tap55 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr55 tap55 tap56 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr56 tap56 tap57 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr57 tap57 tap58 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr58 tap58 tap59 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr59 tap59 tap60 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr60 tap60 tap61 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr61 tap61 tap62 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr62 tap62 tap63 vssa sky130_fd_pr__res_high_po w=11.46 l=0.5
xr63 tap63 vrefp vssa sky130_fd_pr__res_high_po w=11.46 l=0.5

* selectors: slot k is preamplifier j = k - 5
* narrow taps 16 + j, wide taps 2j clipped to the ends; the negative line takes tap 64 - a
xsp0 rp0 tap11 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn0 rn0 tap53 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp1 rp1 tap12 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn1 rn1 tap52 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp2 rp2 tap13 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn2 rn2 tap51 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp3 rp3 tap14 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn3 rn3 tap50 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp4 rp4 tap15 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn4 rn4 tap49 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp5 rp5 tap16 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn5 rn5 tap48 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp6 rp6 tap17 tap2 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn6 rn6 tap47 tap62 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp7 rp7 tap18 tap4 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn7 rn7 tap46 tap60 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp8 rp8 tap19 tap6 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn8 rn8 tap45 tap58 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp9 rp9 tap20 tap8 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn9 rn9 tap44 tap56 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp10 rp10 tap21 tap10 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn10 rn10 tap43 tap54 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp11 rp11 tap22 tap12 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn11 rn11 tap42 tap52 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp12 rp12 tap23 tap14 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn12 rn12 tap41 tap50 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp13 rp13 tap24 tap16 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn13 rn13 tap40 tap48 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp14 rp14 tap25 tap18 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn14 rn14 tap39 tap46 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp15 rp15 tap26 tap20 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn15 rn15 tap38 tap44 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp16 rp16 tap27 tap22 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn16 rn16 tap37 tap42 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp17 rp17 tap28 tap24 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn17 rn17 tap36 tap40 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp18 rp18 tap29 tap26 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn18 rn18 tap35 tap38 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp19 rp19 tap30 tap28 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn19 rn19 tap34 tap36 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp20 rp20 tap31 tap30 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn20 rn20 tap33 tap34 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp21 rp21 tap32 tap32 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn21 rn21 tap32 tap32 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp22 rp22 tap33 tap34 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn22 rn22 tap31 tap30 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp23 rp23 tap34 tap36 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn23 rn23 tap30 tap28 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp24 rp24 tap35 tap38 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn24 rn24 tap29 tap26 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp25 rp25 tap36 tap40 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn25 rn25 tap28 tap24 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp26 rp26 tap37 tap42 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn26 rn26 tap27 tap22 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp27 rp27 tap38 tap44 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn27 rn27 tap26 tap20 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp28 rp28 tap39 tap46 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn28 rn28 tap25 tap18 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp29 rp29 tap40 tap48 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn29 rn29 tap24 tap16 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp30 rp30 tap41 tap50 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn30 rn30 tap23 tap14 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp31 rp31 tap42 tap52 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn31 rn31 tap22 tap12 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp32 rp32 tap43 tap54 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn32 rn32 tap21 tap10 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp33 rp33 tap44 tap56 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn33 rn33 tap20 tap8 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp34 rp34 tap45 tap58 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn34 rn34 tap19 tap6 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp35 rp35 tap46 tap60 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn35 rn35 tap18 tap4 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp36 rp36 tap47 tap62 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn36 rn36 tap17 tap2 narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp37 rp37 tap48 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn37 rn37 tap16 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp38 rp38 tap49 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn38 rn38 tap15 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp39 rp39 tap50 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn39 rn39 tap14 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp40 rp40 tap51 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn40 rn40 tap13 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp41 rp41 tap52 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn41 rn41 tap12 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsp42 rp42 tap53 vrefp narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel
xsn42 rn42 tap11 vrefn narrow_n narrow_p wide_n wide_p vdda vssa flash_ladder_sel

* wire estimates, reference lines to the array
cwp0 rp0 vssa 10f
cwn0 rn0 vssa 10f
cwp1 rp1 vssa 10f
cwn1 rn1 vssa 10f
cwp2 rp2 vssa 10f
cwn2 rn2 vssa 10f
cwp3 rp3 vssa 10f
cwn3 rn3 vssa 10f
cwp4 rp4 vssa 10f
cwn4 rn4 vssa 10f
cwp5 rp5 vssa 10f
cwn5 rn5 vssa 10f
cwp6 rp6 vssa 10f
cwn6 rn6 vssa 10f
cwp7 rp7 vssa 10f
cwn7 rn7 vssa 10f
cwp8 rp8 vssa 10f
cwn8 rn8 vssa 10f
cwp9 rp9 vssa 10f
cwn9 rn9 vssa 10f
cwp10 rp10 vssa 10f
cwn10 rn10 vssa 10f
cwp11 rp11 vssa 10f
cwn11 rn11 vssa 10f
cwp12 rp12 vssa 10f
cwn12 rn12 vssa 10f
cwp13 rp13 vssa 10f
cwn13 rn13 vssa 10f
cwp14 rp14 vssa 10f
cwn14 rn14 vssa 10f
cwp15 rp15 vssa 10f
cwn15 rn15 vssa 10f
cwp16 rp16 vssa 10f
cwn16 rn16 vssa 10f
cwp17 rp17 vssa 10f
cwn17 rn17 vssa 10f
cwp18 rp18 vssa 10f
cwn18 rn18 vssa 10f
cwp19 rp19 vssa 10f
cwn19 rn19 vssa 10f
cwp20 rp20 vssa 10f
cwn20 rn20 vssa 10f
cwp21 rp21 vssa 10f
cwn21 rn21 vssa 10f
cwp22 rp22 vssa 10f
cwn22 rn22 vssa 10f
cwp23 rp23 vssa 10f
cwn23 rn23 vssa 10f
cwp24 rp24 vssa 10f
cwn24 rn24 vssa 10f
cwp25 rp25 vssa 10f
cwn25 rn25 vssa 10f
cwp26 rp26 vssa 10f
cwn26 rn26 vssa 10f
cwp27 rp27 vssa 10f
cwn27 rn27 vssa 10f
cwp28 rp28 vssa 10f
cwn28 rn28 vssa 10f
cwp29 rp29 vssa 10f
cwn29 rn29 vssa 10f
cwp30 rp30 vssa 10f
cwn30 rn30 vssa 10f
cwp31 rp31 vssa 10f
cwn31 rn31 vssa 10f
cwp32 rp32 vssa 10f
cwn32 rn32 vssa 10f
cwp33 rp33 vssa 10f
cwn33 rn33 vssa 10f
cwp34 rp34 vssa 10f
cwn34 rn34 vssa 10f
cwp35 rp35 vssa 10f
cwn35 rn35 vssa 10f
cwp36 rp36 vssa 10f
cwn36 rn36 vssa 10f
cwp37 rp37 vssa 10f
cwn37 rn37 vssa 10f
cwp38 rp38 vssa 10f
cwn38 rn38 vssa 10f
cwp39 rp39 vssa 10f
cwn39 rn39 vssa 10f
cwp40 rp40 vssa 10f
cwn40 rn40 vssa 10f
cwp41 rp41 vssa 10f
cwn41 rn41 vssa 10f
cwp42 rp42 vssa 10f
cwn42 rn42 vssa 10f
.ends flash_ladder
