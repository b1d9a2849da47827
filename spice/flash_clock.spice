* flash_clock: track, reset and logic clocks from clk

.subckt flash_clock_inverter a y vddd vssd wn=0.42 wp=0.84 l=0.15
xn y a vssd vssd sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_clock_inverter

.subckt flash_clock_nor a late y vddd vssd
xn1 y a vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y late vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid a vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the late input sits next to the output so that the rising edge waits on one device only
xp2 y late mid vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends flash_clock_nor

.subckt flash_clock clk phi_trk phi_trk_b phi_rst clk_logic vddd vssd

* input buffer
xin1 clk clk_b vddd vssd flash_clock_inverter wn=1 wp=2
xin2 clk_b clk_i vddd vssd flash_clock_inverter wn=2 wp=4

* comparator reset, 62 reset gates (about 45 fF) in the top level
xrst1 clk_i rst_b vddd vssd flash_clock_inverter wn=2.67 wp=5.34
xrst2 rst_b phi_rst vddd vssd flash_clock_inverter wn=8 wp=16
* wire estimate, the line along the comparator array
cw_rst phi_rst vssd 100f

* encoder register clock
xlog1 clk_i logic_b vddd vssd flash_clock_inverter wn=1 wp=2
xlog2 logic_b clk_logic vddd vssd flash_clock_inverter wn=3 wp=6
* wire estimate to the encoder registers
cw_logic clk_logic vssd 50f

* track delay
* Four long-channel inverters set t_d. L 0.32 centres t_d in its 0.5 to 1 ns window together
* with the T/H drivers, where the slowest and fastest corners differ by a factor 1.7.
xdly1 clk_i dly1 vddd vssd flash_clock_inverter wn=0.42 wp=0.84 l=0.32
xdly2 dly1 dly2 vddd vssd flash_clock_inverter wn=0.42 wp=0.84 l=0.32
xdly3 dly2 dly3 vddd vssd flash_clock_inverter wn=0.42 wp=0.84 l=0.32
xdly4 dly3 clk_late vddd vssd flash_clock_inverter wn=0.42 wp=0.84 l=0.32

* track phase, high from t_d after the falling edge to the rising edge
xnor clk_i clk_late track vddd vssd flash_clock_nor
xtrk track track_b vddd vssd flash_clock_inverter wn=2.5 wp=5

* complementary outputs
* The true side passes a transmission gate where the other side has an inverter, and the
* cross-coupled pair pulls the two crossings together.
xpass_n track_b vddd true_pre vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass_p track_b vssd true_pre vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp track_b comp_pre vddd vssd flash_clock_inverter wn=2.5 wp=5
xkeep1 true_pre comp_pre vddd vssd flash_clock_inverter wn=0.42 wp=0.84
xkeep2 comp_pre true_pre vddd vssd flash_clock_inverter wn=0.42 wp=0.84

* T/H drivers
* The transmission gates load phi_trk with about 0.4 pF and phi_trk_b with about 0.7 pF (the
* long pfet gates), so each side tapers up over three inverters, scaled to its own load.
xtrue1 true_pre true1 vddd vssd flash_clock_inverter wn=4 wp=8
xtrue2 true1 true2 vddd vssd flash_clock_inverter wn=10 wp=22
xtrue3 true2 phi_trk vddd vssd flash_clock_inverter wn=26 wp=58
xcomp1 comp_pre comp1 vddd vssd flash_clock_inverter wn=4 wp=8
xcomp2 comp1 comp2 vddd vssd flash_clock_inverter wn=12 wp=26
xcomp3 comp2 phi_trk_b vddd vssd flash_clock_inverter wn=38 wp=84
* wire estimates to the T/H
cw_trk phi_trk vssd 20f
cw_trk_b phi_trk_b vssd 20f

.ends flash_clock
