.subckt boule_sar_ctrl_view sample rst_n test force0 force1 force2 force3 force4 force5
+ force6 force7 force8 force9 ready comp dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+ dac9 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 clkreq data0 data1
+ data2 data3 data4 data5 data6 data7 data8 data9 eoc decision vddd vssd

* INPUT CELLS
* Ready and comp load the comparator, so they keep their kit cells. The pins that only the
* bench drives have none here, and their buf_1 delays sit on the bench pins' bridge.
Xin_ready ready vssd vssd vddd vddd ready_cell sky130_fd_sc_hd__buf_1
Xin_comp comp vssd vssd vddd vddd comp_cell sky130_fd_sc_hd__buf_1

* ANALOG TO LOGIC
Apins [sample rst_n test force9 force8 force7 force6 force5 force4 force3 force2 force1
+ force0 ]
+ [sample_logic rst_n_logic test_logic force9_logic force8_logic force7_logic
+ force6_logic force5_logic force4_logic force3_logic force2_logic force1_logic
+ force0_logic ] ctrl_pin_in
.model ctrl_pin_in adc_bridge in_low={vddd_level/2} in_high={vddd_level/2}
+ rise_delay={ctrl_in_delay+ctrl_pin_in_rise} fall_delay={ctrl_in_delay+ctrl_pin_in_fall}

Acomp [comp_cell] [comp_logic] ctrl_in
.model ctrl_in adc_bridge in_low={vddd_level/2} in_high={vddd_level/2}
+ rise_delay={ctrl_in_delay} fall_delay={ctrl_in_delay}

* Ready reaches the register clocks through the conv gate, while comp goes straight to D.
* The gate's delay sits on this bridge rather than on the outputs, so comp always leads ready.
Aready [ready_cell] [ready_logic] ready_in
.model ready_in adc_bridge in_low={vddd_level/2} in_high={vddd_level/2}
+ rise_delay={ctrl_in_delay+ctrl_gate_delay} fall_delay={ctrl_in_delay+ctrl_gate_delay}

* CONTROL
* Vectors are passed MSB first, in the port order of the module.
Actrl [sample_logic rst_n_logic test_logic force9_logic force8_logic force7_logic
+ force6_logic force5_logic force4_logic force3_logic force2_logic force1_logic
+ force0_logic ready_logic comp_logic ]
+ [dac9_code dac8_code dac7_code dac6_code dac5_code dac4_code dac3_code dac2_code
+ dac1_code dac0_code dacn9_code dacn8_code dacn7_code dacn6_code dacn5_code dacn4_code
+ dacn3_code dacn2_code dacn1_code dacn0_code clkreq_code data9_code data8_code
+ data7_code data6_code data5_code data4_code data3_code data2_code data1_code
+ data0_code eoc_code decision_code ] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["./boule_sar_ctrl.vvp"] delay=1e-12

* REGISTER DELAY
* The register's clock-to-output delay sits on these buffers. The bridge ramp
* adds half its 50 ps, which is taken off here.
Adelay_dac0 dac0_code dac0_late ctrl_out
Adelay_dac1 dac1_code dac1_late ctrl_out
Adelay_dac2 dac2_code dac2_late ctrl_out
Adelay_dac3 dac3_code dac3_late ctrl_out
Adelay_dac4 dac4_code dac4_late ctrl_out
Adelay_dac5 dac5_code dac5_late ctrl_out
Adelay_dac6 dac6_code dac6_late ctrl_out
Adelay_dac7 dac7_code dac7_late ctrl_out
Adelay_dac8 dac8_code dac8_late ctrl_out
Adelay_dac9 dac9_code dac9_late ctrl_out
Adelay_dacn0 dacn0_code dacn0_late ctrl_out
Adelay_dacn1 dacn1_code dacn1_late ctrl_out
Adelay_dacn2 dacn2_code dacn2_late ctrl_out
Adelay_dacn3 dacn3_code dacn3_late ctrl_out
Adelay_dacn4 dacn4_code dacn4_late ctrl_out
Adelay_dacn5 dacn5_code dacn5_late ctrl_out
Adelay_dacn6 dacn6_code dacn6_late ctrl_out
Adelay_dacn7 dacn7_code dacn7_late ctrl_out
Adelay_dacn8 dacn8_code dacn8_late ctrl_out
Adelay_dacn9 dacn9_code dacn9_late ctrl_out
Adelay_clkreq clkreq_code clkreq_late ctrl_out
Adelay_data0 data0_code data0_late ctrl_pin_out
Adelay_data1 data1_code data1_late ctrl_pin_out
Adelay_data2 data2_code data2_late ctrl_pin_out
Adelay_data3 data3_code data3_late ctrl_pin_out
Adelay_data4 data4_code data4_late ctrl_pin_out
Adelay_data5 data5_code data5_late ctrl_pin_out
Adelay_data6 data6_code data6_late ctrl_pin_out
Adelay_data7 data7_code data7_late ctrl_pin_out
Adelay_data8 data8_code data8_late ctrl_pin_out
Adelay_data9 data9_code data9_late ctrl_pin_out
Adelay_eoc eoc_code eoc_late ctrl_pin_out
Adelay_decision decision_code decision_late ctrl_pin_out
.model ctrl_out d_buffer rise_delay={ctrl_out_rise-2.5e-11} fall_delay={ctrl_out_fall-2.5e-11}
+ input_load=0
* The outputs that only the bench loads have no buf_2 here, and its delay into the bench's
* 20 fF sits on their buffers.
.model ctrl_pin_out d_buffer rise_delay={ctrl_out_rise+ctrl_pin_out_rise-2.5e-11}
+ fall_delay={ctrl_out_fall+ctrl_pin_out_fall-2.5e-11} input_load=0

* LOGIC TO ANALOG
Aout [dac0_late dac1_late dac2_late dac3_late dac4_late dac5_late dac6_late dac7_late
+ dac8_late dac9_late dacn0_late dacn1_late dacn2_late dacn3_late dacn4_late dacn5_late
+ dacn6_late dacn7_late dacn8_late dacn9_late clkreq_late data0_late data1_late
+ data2_late data3_late data4_late data5_late data6_late data7_late data8_late
+ data9_late eoc_late decision_late ]
+ [dac0_drive dac1_drive dac2_drive dac3_drive dac4_drive dac5_drive dac6_drive
+ dac7_drive dac8_drive dac9_drive dacn0_drive dacn1_drive dacn2_drive dacn3_drive
+ dacn4_drive dacn5_drive dacn6_drive dacn7_drive dacn8_drive dacn9_drive clkreq_drive
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 eoc decision ] ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high={vddd_level} t_rise=50p t_fall=50p
+ input_load=0

* PORT CELLS
* The dac lines carry about 120 fF of driver gates and bus wiring each in the drawn array, and
* a buf_2 edge there let the VREF drivers conduct from rail to rail long enough to pull VREF
* 0.27 LSB at ff_hot. The dac ports are buf_4. Both cells are the kit's with their parallel
* fingers merged (rtl/boule_port_cells.spice), which is the same circuit for fewer devices.
Xout_dac0 dac0_drive vssd vssd vddd vddd dac0 boule_buf_4_merged
Xout_dac1 dac1_drive vssd vssd vddd vddd dac1 boule_buf_4_merged
Xout_dac2 dac2_drive vssd vssd vddd vddd dac2 boule_buf_4_merged
Xout_dac3 dac3_drive vssd vssd vddd vddd dac3 boule_buf_4_merged
Xout_dac4 dac4_drive vssd vssd vddd vddd dac4 boule_buf_4_merged
Xout_dac5 dac5_drive vssd vssd vddd vddd dac5 boule_buf_4_merged
Xout_dac6 dac6_drive vssd vssd vddd vddd dac6 boule_buf_4_merged
Xout_dac7 dac7_drive vssd vssd vddd vddd dac7 boule_buf_4_merged
Xout_dac8 dac8_drive vssd vssd vddd vddd dac8 boule_buf_4_merged
Xout_dac9 dac9_drive vssd vssd vddd vddd dac9 boule_buf_4_merged
Xout_dacn0 dacn0_drive vssd vssd vddd vddd dacn0 boule_buf_4_merged
Xout_dacn1 dacn1_drive vssd vssd vddd vddd dacn1 boule_buf_4_merged
Xout_dacn2 dacn2_drive vssd vssd vddd vddd dacn2 boule_buf_4_merged
Xout_dacn3 dacn3_drive vssd vssd vddd vddd dacn3 boule_buf_4_merged
Xout_dacn4 dacn4_drive vssd vssd vddd vddd dacn4 boule_buf_4_merged
Xout_dacn5 dacn5_drive vssd vssd vddd vddd dacn5 boule_buf_4_merged
Xout_dacn6 dacn6_drive vssd vssd vddd vddd dacn6 boule_buf_4_merged
Xout_dacn7 dacn7_drive vssd vssd vddd vddd dacn7 boule_buf_4_merged
Xout_dacn8 dacn8_drive vssd vssd vddd vddd dacn8 boule_buf_4_merged
Xout_dacn9 dacn9_drive vssd vssd vddd vddd dacn9 boule_buf_4_merged
Xout_clkreq clkreq_drive vssd vssd vddd vddd clkreq boule_buf_2_merged

.ends boule_sar_ctrl_view
