* flash_bias: preamplifier lines that follow 1/R of res_high_po, comparator line from ibias

.subckt flash_bias ibias vbn vbp vbc vdda vssa

* The preamplifier's gain is gm R0 and its output CM is vdda less the drop across R0, and no one
* current law holds both. A constant-gm cell sets the tails, so gm R0 holds, and a loop sets the
* bleeders so that a replica of one output drops 2/9 of vdda across its load.

* ibias reference
xrd ibias d0 vssa sky130_fd_pr__res_high_po w=0.35 l=12
xn0 d0 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* constant-gm cell
* xm1 runs near the input pairs' 2.9 uA/um, so their gm follows 1/Rs as its own does, and Rs
* has R0's width, so 1/Rs follows 1/R0. xm2 is four times xm1.
xm1 g1 g1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm2a pg g1 sr vssa sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm2b pg g1 sr vssa sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm2c pg g1 sr vssa sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm2d pg g1 sr vssa sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xrs sr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=5.5
xp1 g1 pg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* With no current, su sits at vdda and xsu pulls pg down; once g1 rises, xsk holds su low.
xsp su vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk su g1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu pg su vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier tail line
* The cell's current into a diode like the tails, its drain held near their Vds by xrdt. The
* replica shares vbn, so the diode's own mismatch moves every tail alike and the loop takes it out
* of the outputs' CM. The resistor and capacitor keep kickback from 86 tails off the diode.
xp3 tg pg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdt tg dt vssa sky130_fd_pr__res_high_po w=0.35 l=24
xnt dt tg vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrbn tg vbn vssa sky130_fd_pr__res_high_po w=0.35 l=20
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider
* 18 units give the replica's cascode gate (16/18, near the array's 11/12), the CM target vcm
* (14/18) and the pair's gate (vdda/2, the hold and ladder midpoint at 1.8 V).
xv1 vdda v17 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv2 v17 vcr vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv3 vcr v15 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv4 v15 vcm vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv5 vcm v13 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv6 v13 v12 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv7 v12 v11 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv8 v11 v10 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv9 v10 vmid vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv10 vmid v8 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv11 v8 v7 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv12 v7 v6 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv13 v6 v5 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv14 v5 v4 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv15 v4 v3 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv16 v3 v2 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv17 v2 v1 vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xv18 v1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=17.68

* replica of one output
* A tail, two input devices, a cascode, a clamp, R0 and a bleeder, each with the array's finger
* width so that the ratios hold in every model bin. The outputs' CM follows this replica's
* mismatch, and half an output gave 24 mV rms of CM spread at ss_cold over 10 samples.
xtr pt vbn vssa vssa sky130_fd_pr__nfet_01v8 w=112.32 l=1 nf=8 ad=16.29 as=20.36 pd=114.64 ps=143.3
xpr cx vmid pt vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xcr rx vcr cx vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xkr vdda vcr rx vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr1 vdda rx vssa sky130_fd_pr__res_high_po w=0.35 l=17.68
xbr rx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=28.6 l=0.5 nf=2 ad=4.147 as=8.294 pd=29.18 ps=58.36

* level-shifting followers
* Both inputs sit near 1.4 V, too high for an nfet pair whose output is vbp, so matched
* followers take them down one Vgs.
xfr vdda rx fx vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfv vdda vcm fv vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfrs fx ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfvs fv ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bleeder loop amplifier
* A drop across the replica above 2/9 vdda lowers fx, which pulls vbp down and opens the
* bleeders. vbp carries the 86 bleeder gates and xcbp, which set the dominant pole.
xet et ibias vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xea ma fx et vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xeb vbp fv et vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xla ma ma vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb vbp ma vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* comparator tail line
* reference device nfet_01v8 W 4 L 1 carrying 16 uA; a comparator tail is a ratio of it
xn2 pc ibias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpc pc pc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpm vbc pc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc vbc vbc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbc vbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends flash_bias
