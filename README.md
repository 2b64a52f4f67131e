# Guevo

Guevo is a self-calibrating 16 MHz clock macro for SKY130, made for a duty-cycled
wearable sensor chip. A PMOS current DAC feeds a current-fed inverter ring at
32 MHz, a level shifter restores full swing, and a kit toggle flip-flop divides
to a 50% clk_out. On first start, successive-approximation logic trims the six
DAC bits against the chip's 4 MHz crystal clock. The code is then held, so every
later wake is on frequency within 0.3 us.

```
 iref ─► mirror ─vbp─► DAC ─rail─► ring ─tap, tap_b─► level shifter ─clk32─┬─► start gate, divider ─► driver ─► clk_out
           ▲            ▲                                                   │
           en           │ trim[5:0]                                         │
                        └──────────────── calibration logic ◄───────────────┘
                                           ▲                 │
              ref_clk, cal_start, trim_hold, en, rst_n       └─► cal_done, trim[5:0]
```

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | 1 runs the oscillator, 0 is power-down with clk_out low |
| rst_n | in | power-on reset of the logic and the clock generator, active low |
| cal_start | in | a rising edge with en high and trim_hold low starts a search |
| trim_hold | in | 1 keeps the held code; cal_start edges are discarded and a running search is aborted |
| ref_clk | in | 4 MHz crystal clock |
| iref | in | 10 uA sourced into the macro; parked at vdd in power-down |
| clk_out | out | 16 MHz full-swing clock into a sky130_fd_sc_hd clock buffer |
| cal_done | out | 1 while the code is the result of a completed search |
| trim[5:0] | out | the code in use |

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with XSPICE and Verilator (for d_cosim), Icarus
Verilog, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and
the sign-off command `signoff`. The command is the project's sign-off, and only a
run that ends in SIGNOFF PASS is signed off. While rows are still open it ends in
SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

On a fresh machine, `bash .ci/run` installs what the project uses and runs the
tests. After that, two commands do the work:

```
make fullcal    # the main job: one whole calibration of the circuit at typical
make test       # pytest, then the whole sign-off run of signoff/guevo.toml
```

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | the analog blocks, one subcircuit a file, and guevo_clkgen with the kit cells |
| rtl/ | the calibration logic |
| bench/ | ngspice decks, the cosim wrapper and the logic's event-driven bench |
| guevo/ | the frequency, period, duty and runt measurement |
| scripts/ | the ring-law script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest tests, test cases and planted faults |
