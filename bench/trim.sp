* Guevo trim steps at the first code and each major carry
.include spice/guevo_clkgen.spice
.include bench/frame.inc

* TRIM SEQUENCE
* Codes 0 1 2 3 4 7 8 15 16 31 32 in 1 us slots, the first ending at 1.4 us.
Vt0 t0_drv 0 PWL(0 0 1400n 0 1400.2n {vdd} 2400n {vdd} 2400.2n 0 3400n 0 3400.2n {vdd} 4400n {vdd} 4400.2n 0 5400n 0 5400.2n {vdd} 6400n {vdd} 6400.2n 0 7400n 0 7400.2n {vdd} 8400n {vdd} 8400.2n 0 9400n 0 9400.2n {vdd} 10400n {vdd} 10400.2n 0)
Vt1 t1_drv 0 PWL(0 0 2400n 0 2400.2n {vdd} 4400n {vdd} 4400.2n 0 5400n 0 5400.2n {vdd} 6400n {vdd} 6400.2n 0 7400n 0 7400.2n {vdd} 8400n {vdd} 8400.2n 0 9400n 0 9400.2n {vdd} 10400n {vdd} 10400.2n 0)
Vt2 t2_drv 0 PWL(0 0 4400n 0 4400.2n {vdd} 6400n {vdd} 6400.2n 0 7400n 0 7400.2n {vdd} 8400n {vdd} 8400.2n 0 9400n 0 9400.2n {vdd} 10400n {vdd} 10400.2n 0)
Vt3 t3_drv 0 PWL(0 0 6400n 0 6400.2n {vdd} 8400n {vdd} 8400.2n 0 9400n 0 9400.2n {vdd} 10400n {vdd} 10400.2n 0)
Vt4 t4_drv 0 PWL(0 0 8400n 0 8400.2n {vdd} 10400n {vdd} 10400.2n 0)
Vt5 t5_drv 0 PWL(0 0 10400n 0 10400.2n {vdd})
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk32)
tran 0.1n 11.4u
wrdata trim.dat v(clk32)
.endc
.include bench/cpu.inc
.end
