* flash_comparator: low-kickback latched comparator with NAND SR output latch

.subckt flash_comparator inp inn phi_rst t tb vbc vdda vssa vddd vssd

* tail, 1:1 copy of the vbc reference (nfet_01v8 W 4 L 1 at 16 uA)
xtail tail vbc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 8 uA each in weak inversion. L 0.25 has 0.05 V more Vth than L 0.5, which keeps the pair out of
* triode at a 1.6 V input CM. W 6 keeps the input near 15 fF a side, since Cgd sees a gain of about 3.
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* diode loads and 1.25:1 mirrors into the latch
* L 0.15 has the lowest pfet Vth (0.73 V against 0.98 V at L 0.5, tt table), which keeps the input drains
* high enough at the top of the input CM range. The 15 kohm source resistors drop 0.12 V and divide the
* pfet share of the offset by about 3.
xrdp vdda sdp vssa sky130_fd_pr__res_high_po w=0.69 l=30
xrdn vdda sdn vssa sky130_fd_pr__res_high_po w=0.69 l=30
xdp dp dp sdp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn dn dn sdn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp vdda smp vssa sky130_fd_pr__res_high_po w=0.69 l=23.8
xrmn vdda smn vssa sky130_fd_pr__res_high_po w=0.69 l=23.8
xmp xp dp smp vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn xn dn smn vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* regenerative pair
* Small devices keep xp and xn light. Their offset is divided by the gain of the integration
* from ground, gm/ID of the input pair times the 0.5 V that the nodes climb, about 10.
xlp xp xn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln xn xp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground
* Both nodes are held at vssa while phi_rst is high, so both buffers read low and neither SR input is
* active. The mirror currents then charge both nodes from ground, and the difference integrates before
* the pair starts to regenerate.
xrp xp phi_rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn xn phi_rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers
* strong pfet puts the trip point near 0.95 V, well above the 0.6 V where both nodes meet
xbpn setb xp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp setb xp vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbnn resetb xn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp resetb xn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NAND SR latch
xtp1 t setb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtp2 t tb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1 t setb tmid vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn2 tmid tb vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 tb resetb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2 tb t vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 tb resetb tbmid vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 tbmid t vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends flash_comparator
