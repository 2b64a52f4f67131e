* Guevo sleep entry at 16 phases of clk_out
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

* EN CYCLES
* Each high time is 3.906 ns longer than the last, so the 16 falls of en
* sweep one clk_out period of the mid code.
Ven en_unit 0 PWL(0 0 20.000n 0 20.200n 1 570.000n 1 570.200n 0 773.906n 0 774.106n 1 1323.906n 1
+ 1324.106n 0 1527.812n 0 1528.012n 1 2077.812n 1 2078.012n 0 2281.718n 0 2281.918n 1 2831.718n 1
+ 2831.918n 0 3035.624n 0 3035.824n 1 3585.624n 1 3585.824n 0 3789.530n 0 3789.730n 1 4339.530n 1
+ 4339.730n 0 4543.436n 0 4543.636n 1 5093.436n 1 5093.636n 0 5297.342n 0 5297.542n 1 5847.342n 1
+ 5847.542n 0 6051.248n 0 6051.448n 1 6601.248n 1 6601.448n 0 6805.154n 0 6805.354n 1 7355.154n 1
+ 7355.354n 0 7559.060n 0 7559.260n 1 8109.060n 1 8109.260n 0 8312.966n 0 8313.166n 1 8862.966n 1
+ 8863.166n 0 9066.872n 0 9067.072n 1 9616.872n 1 9617.072n 0 9820.778n 0 9820.978n 1 10370.778n 1
+ 10370.978n 0 10574.684n 0 10574.884n 1 11124.684n 1 11124.884n 0 11328.590n 0 11328.790n 1
+ 11878.590n 1 11878.790n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out)
alter et5 gain = 1
tran 0.2n 12.1u
wrdata sleep.dat v(clk_out)
.endc
.include bench/cpu.inc
.end
