* flash_adc: 5-bit 100 MS/s flash converter, top level

.subckt flash_adc vinp vinn vrefp vrefn ibias clk range rst_n code4 code3 code2 code1 code0 code_range vdda
+ vssa vddd vssd

* clock phases
xclock clk phi_trk phi_trk_b phi_rst clk_logic vddd vssd flash_clock

* track-and-hold
xth vinp vinn holdp holdn phi_trk phi_trk_b vdda vssa flash_th

* ladder and bias
xladder vrefp vrefn range_q rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18
+ rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39
+ rp40 rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40
+ rn41 rn42 vdda vssa flash_ladder
xbias ibias vbn vbp vbc vdda vssa flash_bias

* averaged preamplifiers
xarray holdp holdn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19
+ rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40
+ rp41 rp42 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20
+ rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41
+ rn42 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 range_q vbn vbp vdda vssa
+ flash_preamp_array

* comparators
xcmp1 op1 on1 phi_rst t1 tb1 vbc vdda vssa vddd vssd flash_comparator
xcmp2 op2 on2 phi_rst t2 tb2 vbc vdda vssa vddd vssd flash_comparator
xcmp3 op3 on3 phi_rst t3 tb3 vbc vdda vssa vddd vssd flash_comparator
xcmp4 op4 on4 phi_rst t4 tb4 vbc vdda vssa vddd vssd flash_comparator
xcmp5 op5 on5 phi_rst t5 tb5 vbc vdda vssa vddd vssd flash_comparator
xcmp6 op6 on6 phi_rst t6 tb6 vbc vdda vssa vddd vssd flash_comparator
xcmp7 op7 on7 phi_rst t7 tb7 vbc vdda vssa vddd vssd flash_comparator
xcmp8 op8 on8 phi_rst t8 tb8 vbc vdda vssa vddd vssd flash_comparator
xcmp9 op9 on9 phi_rst t9 tb9 vbc vdda vssa vddd vssd flash_comparator
xcmp10 op10 on10 phi_rst t10 tb10 vbc vdda vssa vddd vssd flash_comparator
xcmp11 op11 on11 phi_rst t11 tb11 vbc vdda vssa vddd vssd flash_comparator
xcmp12 op12 on12 phi_rst t12 tb12 vbc vdda vssa vddd vssd flash_comparator
xcmp13 op13 on13 phi_rst t13 tb13 vbc vdda vssa vddd vssd flash_comparator
xcmp14 op14 on14 phi_rst t14 tb14 vbc vdda vssa vddd vssd flash_comparator
xcmp15 op15 on15 phi_rst t15 tb15 vbc vdda vssa vddd vssd flash_comparator
xcmp16 op16 on16 phi_rst t16 tb16 vbc vdda vssa vddd vssd flash_comparator
xcmp17 op17 on17 phi_rst t17 tb17 vbc vdda vssa vddd vssd flash_comparator
xcmp18 op18 on18 phi_rst t18 tb18 vbc vdda vssa vddd vssd flash_comparator
xcmp19 op19 on19 phi_rst t19 tb19 vbc vdda vssa vddd vssd flash_comparator
xcmp20 op20 on20 phi_rst t20 tb20 vbc vdda vssa vddd vssd flash_comparator
xcmp21 op21 on21 phi_rst t21 tb21 vbc vdda vssa vddd vssd flash_comparator
xcmp22 op22 on22 phi_rst t22 tb22 vbc vdda vssa vddd vssd flash_comparator
xcmp23 op23 on23 phi_rst t23 tb23 vbc vdda vssa vddd vssd flash_comparator
xcmp24 op24 on24 phi_rst t24 tb24 vbc vdda vssa vddd vssd flash_comparator
xcmp25 op25 on25 phi_rst t25 tb25 vbc vdda vssa vddd vssd flash_comparator
xcmp26 op26 on26 phi_rst t26 tb26 vbc vdda vssa vddd vssd flash_comparator
xcmp27 op27 on27 phi_rst t27 tb27 vbc vdda vssa vddd vssd flash_comparator
xcmp28 op28 on28 phi_rst t28 tb28 vbc vdda vssa vddd vssd flash_comparator
xcmp29 op29 on29 phi_rst t29 tb29 vbc vdda vssa vddd vssd flash_comparator
xcmp30 op30 on30 phi_rst t30 tb30 vbc vdda vssa vddd vssd flash_comparator
xcmp31 op31 on31 phi_rst t31 tb31 vbc vdda vssa vddd vssd flash_comparator

* encoder inputs, wire and gate load estimate
cwt1 t1 vssd 5f
cwtb1 tb1 vssd 5f
cwt2 t2 vssd 5f
cwtb2 tb2 vssd 5f
cwt3 t3 vssd 5f
cwtb3 tb3 vssd 5f
cwt4 t4 vssd 5f
cwtb4 tb4 vssd 5f
cwt5 t5 vssd 5f
cwtb5 tb5 vssd 5f
cwt6 t6 vssd 5f
cwtb6 tb6 vssd 5f
cwt7 t7 vssd 5f
cwtb7 tb7 vssd 5f
cwt8 t8 vssd 5f
cwtb8 tb8 vssd 5f
cwt9 t9 vssd 5f
cwtb9 tb9 vssd 5f
cwt10 t10 vssd 5f
cwtb10 tb10 vssd 5f
cwt11 t11 vssd 5f
cwtb11 tb11 vssd 5f
cwt12 t12 vssd 5f
cwtb12 tb12 vssd 5f
cwt13 t13 vssd 5f
cwtb13 tb13 vssd 5f
cwt14 t14 vssd 5f
cwtb14 tb14 vssd 5f
cwt15 t15 vssd 5f
cwtb15 tb15 vssd 5f
cwt16 t16 vssd 5f
cwtb16 tb16 vssd 5f
cwt17 t17 vssd 5f
cwtb17 tb17 vssd 5f
cwt18 t18 vssd 5f
cwtb18 tb18 vssd 5f
cwt19 t19 vssd 5f
cwtb19 tb19 vssd 5f
cwt20 t20 vssd 5f
cwtb20 tb20 vssd 5f
cwt21 t21 vssd 5f
cwtb21 tb21 vssd 5f
cwt22 t22 vssd 5f
cwtb22 tb22 vssd 5f
cwt23 t23 vssd 5f
cwtb23 tb23 vssd 5f
cwt24 t24 vssd 5f
cwtb24 tb24 vssd 5f
cwt25 t25 vssd 5f
cwtb25 tb25 vssd 5f
cwt26 t26 vssd 5f
cwtb26 tb26 vssd 5f
cwt27 t27 vssd 5f
cwtb27 tb27 vssd 5f
cwt28 t28 vssd 5f
cwtb28 tb28 vssd 5f
cwt29 t29 vssd 5f
cwtb29 tb29 vssd 5f
cwt30 t30 vssd 5f
cwtb30 tb30 vssd 5f
cwt31 t31 vssd 5f
cwtb31 tb31 vssd 5f

* encoder and range logic through d_cosim
* The bridges switch at half of vddd with 20 ps delays, because the XSPICE default of 1 ns would
* move the register edge against the comparator decisions. Each library's outputs follow their clock
* edge by the model's own 1 ns delay, a slow flip-flop's clock to output. A second d_cosim instance
* needs its own irreversible rank, or ngspice crashes at the first step.
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model encoder d_cosim simulation="$ROOT/build/cosim/flash_encoder_cosim.so" delay=1n
.model range_logic d_cosim simulation="$ROOT/build/cosim/flash_range_cosim.so" delay=1n
+ irreversible=2
abridge_in [clk_logic phi_trk rst_n range tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ] [ d_clk d_trk d_rst_n d_range
+ d_tb1 d_tb2 d_tb3 d_tb4 d_tb5 d_tb6 d_tb7 d_tb8 d_tb9 d_tb10 d_tb11 d_tb12 d_tb13 d_tb14 d_tb15 d_tb16 d_tb17
+ d_tb18 d_tb19 d_tb20 d_tb21 d_tb22 d_tb23 d_tb24 d_tb25 d_tb26 d_tb27 d_tb28 d_tb29 d_tb30 d_tb31 d_t1 d_t2 d_t3
+ d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22
+ d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 ] bridge_in
arange [d_clk d_trk d_rst_n d_range] [d_range_q d_code_range d_rst_sync_n] range_logic
aencoder [d_clk d_rst_sync_n d_tb31 d_tb30 d_tb29 d_tb28 d_tb27 d_tb26 d_tb25 d_tb24 d_tb23 d_tb22 d_tb21
+ d_tb20 d_tb19 d_tb18 d_tb17 d_tb16 d_tb15 d_tb14 d_tb13 d_tb12 d_tb11 d_tb10 d_tb9 d_tb8 d_tb7 d_tb6 d_tb5 d_tb4
+ d_tb3 d_tb2 d_tb1 d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17
+ d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 ] [d_code4 d_code3
+ d_code2 d_code1 d_code0] encoder
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_code_range d_range_q] [code4 code3 code2 code1 code0
+ code_range range_q] bridge_out
.ends flash_adc
