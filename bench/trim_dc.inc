* TRIM INPUTS
* Each bit follows vdd through a gain of 0 or 1 that the control loop alters.
Et0 t0_drv 0 vdd 0 0
Et1 t1_drv 0 vdd 0 0
Et2 t2_drv 0 vdd 0 0
Et3 t3_drv 0 vdd 0 0
Et4 t4_drv 0 vdd 0 0
Et5 t5_drv 0 vdd 0 0
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200
