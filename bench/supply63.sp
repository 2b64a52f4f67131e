* Guevo frequency at code 63 over the supply range
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.include bench/code63.inc

.include bench/supply_runs.inc
.include bench/cpu.inc
.end
