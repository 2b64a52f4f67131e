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

## Results

Figures from the whole sign-off run of the four configurations in signoff/
(`make signoff` on commit 1a27258, sign-off command 1.6c, and the same in the
clean-clone CI run of commit 7e0b385) unless the run column
names a single bench run (`signoff sim signoff/guevo.toml BENCH --corner C`).
Every transistor figure of the whole circuit is from the extracted core: the
ring, the DAC and the level shifter are simulated from their layouts, extracted
with capacitance only and with parallel units merged, while the mirror and the
kit cells are schematics with junction areas and estimated wire loads. Nothing
is from the model yet, so the rows that need it are open and listed in
signoff/pending. Corners are ss (-20 C, 1.62 V), tt (27 C, 1.8 V) and
ff (85 C, 1.98 V).

| Row | Limit | ss | tt | ff | Run | Status |
|---|---|---|---|---|---|---|
| Calibrated clk_out error, whole search on transistors | within ±3% | | +0.126% (code 29) | | fullcal | met |
| cal_start to cal_done, whole search on transistors | at most 60 us | | 54.70 us | | fullcal | met |
| Wake runts | 0 | 0 | 0 | 0 | wake | met |
| Wake period error from 0.3 us | at most 3% | 0.095% | 0.036% | 0.036% | wake | met |
| Supply change at held code | at most 5% | 1.12% | 0.55% | 0.97% | supply | met |
| Smallest trim step | at least 0.01% | 0.89% | 0.77% | 0.67% | trim | met |
| Largest trim step | at most 1.5% | 1.13% | 1.13% | 1.11% | trim | met |
| Smallest trim step, 20 mismatch seeds | at least 0.01% | | 0.51% | | trim | met |
| Largest trim step, 20 mismatch seeds | at most 1.5% | | 1.19% | | trim | met |
| Enabled current at code 63 | at most 120 uA | | 84.9 uA | | current | met |
| Power-down current | at most 1 uA | | | 0.058 uA | powerdown | met |
| Held-code drift over -20 to 85 C (stretch) | within ±5% | 9.70% | 10.20% | 11.37% | tempco | not met |
| Calibrated frequency at every corner, model and last step | within ±3% | | | | cal | not built |
| Calibration time at every corner (model) | at most 60 us | | | | cal | not built |
| Model against transistors | at most 0.7% | | | | cal | not built |
| clk_out swing in the last-step run | at least 90% | | | | cal | not built |
| Logic bench, reset test, setup, hold and routing | 0, 0, 0 ns, 0 ns, 0 | | | | logic, flow | not built |

Each drawn block has its own configuration with one row on the block alone,
judged on Magic's extraction of its layout, with zero DRC errors in KLayout's
and Magic's decks and an LVS match:

| Block | Row | Limit | ss | tt | ff | Area |
|---|---|---|---|---|---|---|
| guevo_ring | Rail where the ring runs at 32 MHz | at most 1.0 V | | 0.931 V | | 1912 um² |
| guevo_dac | Least DAC current step, first code and major carries | at least 0.01% | 0.879% | 0.874% | 0.880% | 8325 um² |
| guevo_ls | Least clk32 swing, ring at code 0 | at least 90% | 100.7% | 100.3% | 100.2% | 249 um² |

The project's own rows, from the same run unless noted:

| Row | Limit | ss | tt | ff | Run |
|---|---|---|---|---|---|
| clk32 at code 0 | at most 31.6 MHz at ff | 21.71 MHz | 24.28 MHz | 28.04 MHz | range (tt from a single run) |
| clk32 at code 63 | at least 32.4 MHz at ss | 36.87 MHz | 40.82 MHz | 46.12 MHz | range (tt from a single run) |
| Sleep entry at 16 phases, short clk_out pulses | 0 | 0 | 0 | 0 | sleep |
| Logic cases against a behavioural ring | 0 failures | | 0 | | logic_cases |
| Ring rail at code 28 in the ring-law balance | at most 1.0 V | | 0.930 V | | ring_law |
| NMOS output cascode, Vds - Vdsat, code 63 | at least 0.1 V | 0.128 V | | | headroom |
| 32-unit DAC leg, Vsd - Vdsat, code 63 | at least 0 V | 0.154 V | | | headroom |
| DAC current over 1.62 to 1.98 V | at most 2.5% | 1.59% | | | headroom |

The crossings of the ranges (ss at 1.98 V, ff at 1.62 V, and the sf and fs
process corners) and the comparison at two solver tolerances are make targets
outside CI; doc/design_notes.rst holds their figures.

## Layout

The drawn blocks, from `make layout-png` (scripts/layout_png.py) on the GDS that
the Magic scripts in layout/ write:

| Ring | Level shifter |
|---|---|
| ![ring](doc/guevo_ring_layout.png) | ![level shifter](doc/guevo_ls_layout.png) |

![DAC](doc/guevo_dac_layout.png)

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

## Set-up and use

The project needs ngspice 45 with XSPICE and Verilator (for d_cosim), Icarus
Verilog, Magic, Netgen and KLayout (its Python module draws the layout
pictures), Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and
the sign-off command `signoff`. The command is the project's sign-off, and only a
run that ends in SIGNOFF PASS is signed off. While rows are still open it ends in
SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

On a fresh machine, `bash .ci/run` installs what the project uses and runs the
tests. After that, two commands do the work:

```
make fullcal    # the main job: one whole calibration of the circuit at typical
make test       # pytest, then the sign-off run of every configuration in signoff/
```

Both build the layouts from layout/ and their merged extractions first. Runs
outside CI: `make -j4 crossings` (each block's bench at the crossings of the
ranges), `make reltol` (wake and the first search step at two solver
tolerances) and `make layout-png` (the layout pictures in doc/).

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | the analog blocks, one subcircuit a file, and guevo_clkgen with the kit cells |
| layout/ | the Magic scripts that draw the ring, the DAC and the level shifter |
| rtl/ | the calibration logic |
| bench/ | ngspice decks, the cosim wrapper and the logic's event-driven bench |
| guevo/ | the frequency, period, duty and runt measurement |
| scripts/ | the ring-law script, the merge of extracted units and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest tests, test cases and planted faults |
