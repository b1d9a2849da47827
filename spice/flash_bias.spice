* flash_bias: mirror tree from the 20 uA ibias input

.subckt flash_bias ibias vbn vbp vbc vdda vssa

* input diode
* Fingers near those of the preamplifier tails, 20 uA to 94 uA. The series resistor holds its drain
* at 0.2 to 0.4 V, close to the tails' own Vds, because the weak-inversion ratio moves with Vds.
xrd ibias d0 vssa sky130_fd_pr__res_high_po w=0.35 l=12
xn0 d0 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* preamplifier tail line
* The resistor and capacitor keep kickback from 86 tails off the ibias input.
xrbn ibias vbn vssa sky130_fd_pr__res_high_po w=0.35 l=20
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bleeder line
* 20 uA into a pfet diode of 1/3.8 of a bleeder. The nfet level shifter sets the diode's gate one Vgs
* below its drain, which brings its Vsd to 0.3 to 0.5 V, near the bleeders' own, and holds the
* bleeder to tail ratio over corners.
xn1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xls dp dp vbp vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd dp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=7.84 l=0.5 ad=2.274 as=2.274 pd=16.26 ps=16.26
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* comparator tail line
* reference device nfet_01v8 W 4 L 1 carrying 16 uA; a comparator tail is a ratio of it
xn2 pc ibias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpc pc pc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpm vbc pc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc vbc vbc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbc vbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends flash_bias
