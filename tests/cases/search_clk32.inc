* SUPPLY AND TRIM INPUTS
* The same trim sources as the benches, which the search alters.
Vdd vdd 0 {vdd}
Et0 t0 0 vdd 0 0
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 0
Et3 t3 0 vdd 0 0
Et4 t4 0 vdd 0 0
Et5 t5 0 vdd 0 0

* CLK32
* A sine whose frequency is (base + slope x code) / 8 us, so base + slope x code
* is the count that the search reads at each trial code.
Bcode code 0 V = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / v(vdd)
Bclk32 clk32 0 V = v(vdd) / 2 * (1 + sin(2 * pi * (base + slope * v(code)) / 8e-6 * time))
