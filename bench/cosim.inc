* CALIBRATION LOGIC
* The including deck drives the product inputs and brings the preset group
* (d_preset, d_seed4 to d_seed0, d_best9 to d_best0) in through its own
* to_logic bridge.
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.model guevo_cal_logic d_cosim simulation="$ROOT/build/cosim/guevo_cal_cosim.so" delay=300p
Ain [trim_hold cal_start en rst_n clk32 ref_clk] [d_hold d_start d_en d_rst_n d_clk32 d_ref] to_logic
Acal [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 d_hold d_start d_en d_rst_n d_clk32 d_ref
+ d_best9 d_best8 d_best7 d_best6 d_best5 d_best4 d_best3 d_best2 d_best1 d_best0]
+ [d_searching d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] guevo_cal_logic
Aout [d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [cal_done logic_t5 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0] from_logic

* TRIM DRIVERS
* Kit buffers stand where the logic's own output cells will be.
Xb0 logic_t0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
Xb1 logic_t1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
Xb2 logic_t2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
Xb3 logic_t3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
Xb4 logic_t4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
Xb5 logic_t5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
