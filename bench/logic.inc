* LOGIC INPUTS
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)
Vref ref_drv 0 PULSE(0 {vdd} 1n 200p 200p 124.8n 250n)
Rref ref_drv ref_clk 200
Vstart start_drv 0 PWL(0 0 300n 0 300.2n {vdd})
Rstart start_drv cal_start 200
Vhold hold_drv 0 0
Rhold hold_drv trim_hold 200
Vlow preset_drv 0 0

* CALIBRATION LOGIC
* The sixth-step preset of the wrapper is tied low: this run searches all six bits.
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.model guevo_cal_logic d_cosim simulation="$ROOT/build/cosim/guevo_cal_cosim.so" delay=300p
Ain [preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv trim_hold cal_start en rst_n clk32 ref_clk]
+ [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 d_hold d_start d_en d_rst_n d_clk32 d_ref] to_logic
Acal [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 d_hold d_start d_en d_rst_n d_clk32 d_ref]
+ [d_searching d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] guevo_cal_logic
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
