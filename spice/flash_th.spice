* flash_th: pseudo-differential track-and-hold with transmission gates

* One side. Both switch devices sit on one body node, the isolated pwell (in deep nwell on vdda)
* of the nfets joined to the nwell of the pfets. In track the body follows the input, so neither
* device sees body effect. In hold it floats on its own capacitor, so a step at the input does
* not reach the hold node through the drain junctions. The well diodes are not modelled.
.subckt flash_th_side in hold phi_trk phi_trk_b vssa

* switch, 126 ohm worst near 1.03 V at ss_cold, pfet at the lvt minimum length
xn in phi_trk hold body sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xp in phi_trk_b hold body sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58

* body tie, body time constant at most 0.4 ns
* Smaller ties (W 4/8) leave a slow body current through the 50 ohm source that held settling
* at ss_cold to 3.95 ns.
xbody_n in phi_trk body body sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbody_p in phi_trk_b body body sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 0.8 pF, hold feedthrough 0.25 to 0.41 %
xbody_hold body vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* dummies on the complementary phases, bodies on the switch body
* The nfet dummy is 0.6 of its switch. At exactly half the pedestal spread at ss_cold was
* 1.3 mV over 0.65 to 1.15 V.
xdummy_n hold phi_trk_b hold body sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xdummy_p hold phi_trk hold body sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* hold capacitor, 1.27 pF; the preamplifier gates add about 1.5 pF
xhold hold vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* pedestal trim
* 10 fF from phi_trk takes out about 6 mV of pedestal that does not depend on the level.
xtrim phi_trk hold sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.ends flash_th_side

.subckt flash_th vinp vinn holdp holdn phi_trk phi_trk_b vdda vssa
xsidep vinp holdp phi_trk phi_trk_b vssa flash_th_side
xsiden vinn holdn phi_trk phi_trk_b vssa flash_th_side
.ends flash_th
