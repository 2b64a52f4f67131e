* LOGIC INPUTS
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)
Vref ref_drv 0 PULSE(0 {vdd} 1n 200p 200p 124.8n 250n)
Rref ref_drv ref_clk 200
Vstart start_drv 0 PWL(0 0 300n 0 300.2n {vdd})
Rstart start_drv cal_start 200
Vhold hold_drv 0 0
Rhold hold_drv trim_hold 200

* The sixth-step preset of the wrapper is tied low: this run searches all six bits.
Vlow preset_drv 0 0
Apreset [preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv
+ preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv preset_drv]
+ [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0
+ d_best9 d_best8 d_best7 d_best6 d_best5 d_best4 d_best3 d_best2 d_best1 d_best0] to_logic

.include bench/cosim.inc
