* flash_ladder: 64-segment reference ladder with 2:1 range selectors

* 2:1 tap selector, one per reference line
* The gates carry only gate charge, so their size is set by how fast a reference line recovers
* from the preamplifier's kickback. At ss_cold both devices are near cut-off at mid-rail: a
* regular pfet gave 120 kohm at 0.95 V, and the lines kept the last sample for several ns.
* The lvt pair below is 5 kohm worst there, 0.3 ns into about 60 fF.
.subckt flash_ladder_sel out narrow wide range range_b vdda vssa
xnn out range_b narrow vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp out range narrow vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn out range wide vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwp out range_b wide vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends flash_ladder_sel

.subckt flash_ladder
+ vrefp vrefn range rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17
+ rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37
+ rp38 rp39 rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16
+ rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36
+ rn37 rn38 rn39 rn40 rn41 rn42 vdda vssa

* range inverters
xi1p range_b range vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n range_b range vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p range_d range_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n range_d range_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ladder, tap 0 at vrefn
* res_high_po 2.85 x 1.5 is about 314 ohm (tt), 20 kohm end to end: 20 uA at 0.4 V and 5 kohm
* at the middle tap. The wide body keeps segment matching well under the 6.25 mV step.
xr0 vrefn tap1 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr1 tap1 tap2 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr2 tap2 tap3 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr3 tap3 tap4 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr4 tap4 tap5 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr5 tap5 tap6 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr6 tap6 tap7 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr7 tap7 tap8 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr8 tap8 tap9 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr9 tap9 tap10 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr10 tap10 tap11 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr11 tap11 tap12 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr12 tap12 tap13 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr13 tap13 tap14 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr14 tap14 tap15 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr15 tap15 tap16 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr16 tap16 tap17 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr17 tap17 tap18 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr18 tap18 tap19 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr19 tap19 tap20 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr20 tap20 tap21 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr21 tap21 tap22 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr22 tap22 tap23 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr23 tap23 tap24 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr24 tap24 tap25 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr25 tap25 tap26 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr26 tap26 tap27 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr27 tap27 tap28 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr28 tap28 tap29 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr29 tap29 tap30 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr30 tap30 tap31 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr31 tap31 tap32 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr32 tap32 tap33 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr33 tap33 tap34 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr34 tap34 tap35 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr35 tap35 tap36 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr36 tap36 tap37 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr37 tap37 tap38 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr38 tap38 tap39 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr39 tap39 tap40 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr40 tap40 tap41 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr41 tap41 tap42 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr42 tap42 tap43 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr43 tap43 tap44 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr44 tap44 tap45 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr45 tap45 tap46 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr46 tap46 tap47 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr47 tap47 tap48 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr48 tap48 tap49 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr49 tap49 tap50 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr50 tap50 tap51 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr51 tap51 tap52 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr52 tap52 tap53 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr53 tap53 tap54 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr54 tap54 tap55 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr55 tap55 tap56 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr56 tap56 tap57 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr57 tap57 tap58 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr58 tap58 tap59 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr59 tap59 tap60 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr60 tap60 tap61 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr61 tap61 tap62 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr62 tap62 tap63 vssa sky130_fd_pr__res_high_po w=2.85 l=1.5
xr63 tap63 vrefp vssa sky130_fd_pr__res_high_po w=2.85 l=1.5

* selectors: slot k is preamplifier j = k - 5
* narrow taps 16 + j, wide taps 2j clipped to the ends; the negative line takes tap 64 - a
xsp0 rp0 tap11 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn0 rn0 tap53 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp1 rp1 tap12 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn1 rn1 tap52 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp2 rp2 tap13 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn2 rn2 tap51 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp3 rp3 tap14 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn3 rn3 tap50 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp4 rp4 tap15 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn4 rn4 tap49 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp5 rp5 tap16 vrefn range_d range_b vdda vssa flash_ladder_sel
xsn5 rn5 tap48 vrefp range_d range_b vdda vssa flash_ladder_sel
xsp6 rp6 tap17 tap2 range_d range_b vdda vssa flash_ladder_sel
xsn6 rn6 tap47 tap62 range_d range_b vdda vssa flash_ladder_sel
xsp7 rp7 tap18 tap4 range_d range_b vdda vssa flash_ladder_sel
xsn7 rn7 tap46 tap60 range_d range_b vdda vssa flash_ladder_sel
xsp8 rp8 tap19 tap6 range_d range_b vdda vssa flash_ladder_sel
xsn8 rn8 tap45 tap58 range_d range_b vdda vssa flash_ladder_sel
xsp9 rp9 tap20 tap8 range_d range_b vdda vssa flash_ladder_sel
xsn9 rn9 tap44 tap56 range_d range_b vdda vssa flash_ladder_sel
xsp10 rp10 tap21 tap10 range_d range_b vdda vssa flash_ladder_sel
xsn10 rn10 tap43 tap54 range_d range_b vdda vssa flash_ladder_sel
xsp11 rp11 tap22 tap12 range_d range_b vdda vssa flash_ladder_sel
xsn11 rn11 tap42 tap52 range_d range_b vdda vssa flash_ladder_sel
xsp12 rp12 tap23 tap14 range_d range_b vdda vssa flash_ladder_sel
xsn12 rn12 tap41 tap50 range_d range_b vdda vssa flash_ladder_sel
xsp13 rp13 tap24 tap16 range_d range_b vdda vssa flash_ladder_sel
xsn13 rn13 tap40 tap48 range_d range_b vdda vssa flash_ladder_sel
xsp14 rp14 tap25 tap18 range_d range_b vdda vssa flash_ladder_sel
xsn14 rn14 tap39 tap46 range_d range_b vdda vssa flash_ladder_sel
xsp15 rp15 tap26 tap20 range_d range_b vdda vssa flash_ladder_sel
xsn15 rn15 tap38 tap44 range_d range_b vdda vssa flash_ladder_sel
xsp16 rp16 tap27 tap22 range_d range_b vdda vssa flash_ladder_sel
xsn16 rn16 tap37 tap42 range_d range_b vdda vssa flash_ladder_sel
xsp17 rp17 tap28 tap24 range_d range_b vdda vssa flash_ladder_sel
xsn17 rn17 tap36 tap40 range_d range_b vdda vssa flash_ladder_sel
xsp18 rp18 tap29 tap26 range_d range_b vdda vssa flash_ladder_sel
xsn18 rn18 tap35 tap38 range_d range_b vdda vssa flash_ladder_sel
xsp19 rp19 tap30 tap28 range_d range_b vdda vssa flash_ladder_sel
xsn19 rn19 tap34 tap36 range_d range_b vdda vssa flash_ladder_sel
xsp20 rp20 tap31 tap30 range_d range_b vdda vssa flash_ladder_sel
xsn20 rn20 tap33 tap34 range_d range_b vdda vssa flash_ladder_sel
xsp21 rp21 tap32 tap32 range_d range_b vdda vssa flash_ladder_sel
xsn21 rn21 tap32 tap32 range_d range_b vdda vssa flash_ladder_sel
xsp22 rp22 tap33 tap34 range_d range_b vdda vssa flash_ladder_sel
xsn22 rn22 tap31 tap30 range_d range_b vdda vssa flash_ladder_sel
xsp23 rp23 tap34 tap36 range_d range_b vdda vssa flash_ladder_sel
xsn23 rn23 tap30 tap28 range_d range_b vdda vssa flash_ladder_sel
xsp24 rp24 tap35 tap38 range_d range_b vdda vssa flash_ladder_sel
xsn24 rn24 tap29 tap26 range_d range_b vdda vssa flash_ladder_sel
xsp25 rp25 tap36 tap40 range_d range_b vdda vssa flash_ladder_sel
xsn25 rn25 tap28 tap24 range_d range_b vdda vssa flash_ladder_sel
xsp26 rp26 tap37 tap42 range_d range_b vdda vssa flash_ladder_sel
xsn26 rn26 tap27 tap22 range_d range_b vdda vssa flash_ladder_sel
xsp27 rp27 tap38 tap44 range_d range_b vdda vssa flash_ladder_sel
xsn27 rn27 tap26 tap20 range_d range_b vdda vssa flash_ladder_sel
xsp28 rp28 tap39 tap46 range_d range_b vdda vssa flash_ladder_sel
xsn28 rn28 tap25 tap18 range_d range_b vdda vssa flash_ladder_sel
xsp29 rp29 tap40 tap48 range_d range_b vdda vssa flash_ladder_sel
xsn29 rn29 tap24 tap16 range_d range_b vdda vssa flash_ladder_sel
xsp30 rp30 tap41 tap50 range_d range_b vdda vssa flash_ladder_sel
xsn30 rn30 tap23 tap14 range_d range_b vdda vssa flash_ladder_sel
xsp31 rp31 tap42 tap52 range_d range_b vdda vssa flash_ladder_sel
xsn31 rn31 tap22 tap12 range_d range_b vdda vssa flash_ladder_sel
xsp32 rp32 tap43 tap54 range_d range_b vdda vssa flash_ladder_sel
xsn32 rn32 tap21 tap10 range_d range_b vdda vssa flash_ladder_sel
xsp33 rp33 tap44 tap56 range_d range_b vdda vssa flash_ladder_sel
xsn33 rn33 tap20 tap8 range_d range_b vdda vssa flash_ladder_sel
xsp34 rp34 tap45 tap58 range_d range_b vdda vssa flash_ladder_sel
xsn34 rn34 tap19 tap6 range_d range_b vdda vssa flash_ladder_sel
xsp35 rp35 tap46 tap60 range_d range_b vdda vssa flash_ladder_sel
xsn35 rn35 tap18 tap4 range_d range_b vdda vssa flash_ladder_sel
xsp36 rp36 tap47 tap62 range_d range_b vdda vssa flash_ladder_sel
xsn36 rn36 tap17 tap2 range_d range_b vdda vssa flash_ladder_sel
xsp37 rp37 tap48 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn37 rn37 tap16 vrefn range_d range_b vdda vssa flash_ladder_sel
xsp38 rp38 tap49 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn38 rn38 tap15 vrefn range_d range_b vdda vssa flash_ladder_sel
xsp39 rp39 tap50 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn39 rn39 tap14 vrefn range_d range_b vdda vssa flash_ladder_sel
xsp40 rp40 tap51 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn40 rn40 tap13 vrefn range_d range_b vdda vssa flash_ladder_sel
xsp41 rp41 tap52 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn41 rn41 tap12 vrefn range_d range_b vdda vssa flash_ladder_sel
xsp42 rp42 tap53 vrefp range_d range_b vdda vssa flash_ladder_sel
xsn42 rn42 tap11 vrefn range_d range_b vdda vssa flash_ladder_sel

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
