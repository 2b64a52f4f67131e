* Guevo trim steps at the first code and each major carry
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc

* TRIM SEQUENCE
* Codes 0 1 2 3 4 7 8 15 16 31 32 in 550 ns slots, the first ending at 1.05 us.
Vt0 t0_drv 0 PWL(0 0 1050n 0 1050.2n {vdd} 1600n {vdd} 1600.2n 0 2150n 0 2150.2n {vdd} 2700n {vdd} 2700.2n 0 3250n 0 3250.2n {vdd} 3800n {vdd} 3800.2n 0 4350n 0 4350.2n {vdd} 4900n {vdd} 4900.2n 0 5450n 0 5450.2n {vdd} 6000n {vdd} 6000.2n 0)
Vt1 t1_drv 0 PWL(0 0 1600n 0 1600.2n {vdd} 2700n {vdd} 2700.2n 0 3250n 0 3250.2n {vdd} 3800n {vdd} 3800.2n 0 4350n 0 4350.2n {vdd} 4900n {vdd} 4900.2n 0 5450n 0 5450.2n {vdd} 6000n {vdd} 6000.2n 0)
Vt2 t2_drv 0 PWL(0 0 2700n 0 2700.2n {vdd} 3800n {vdd} 3800.2n 0 4350n 0 4350.2n {vdd} 4900n {vdd} 4900.2n 0 5450n 0 5450.2n {vdd} 6000n {vdd} 6000.2n 0)
Vt3 t3_drv 0 PWL(0 0 3800n 0 3800.2n {vdd} 4900n {vdd} 4900.2n 0 5450n 0 5450.2n {vdd} 6000n {vdd} 6000.2n 0)
Vt4 t4_drv 0 PWL(0 0 4900n 0 4900.2n {vdd} 6000n {vdd} 6000.2n 0)
Vt5 t5_drv 0 PWL(0 0 6000n 0 6000.2n {vdd})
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
* At 0.2 ns the 31 to 32 step at ss read 0.09% below a 0.05 ns run, over a
* tenth of its distance to the limit, so this bench steps at 0.15 ns.
tran 0.15n 6.55u
wrdata trim.dat v(clk32)
.endc
.include bench/cpu.inc
.end
