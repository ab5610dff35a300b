# eggwake

eggwake is the IF channel of a wake-up receiver on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V,
-40 to 85 C). It takes the 20 MHz differential IF from the mixer, selects it with a fully
balanced Q-enhanced inverter-C bandpass, amplifies it by 30 dB and slices the on-off keyed
envelope into data. At start-up the channel tunes its own centre frequency against an 8 MHz
reference and sets its own Q. The calibration logic is SystemVerilog and runs inside ngspice
through d_cosim with Icarus in every whole-channel testbench.

```
 inp/inn ─┤AC├─ T4 ─► bpf_core ──► gain_stage ──┬─► limiter ─► level_down ─► lim_clk ─┐
                        ▲   ▲      (2 x 15 dB)  └─► envelope_detector ─► slicer ─┬─► data
                 vgn/vgp_f  vgn/vgp_q                         vth ───────┘        └─► osc_det ─┤
                        │   │                                                                  │
               code_dac (F) code_dac (Q) ◄── level_up ◄── f_code, q_code ◄── eggwake_cal ◄─────┘
                        ▲   ▲                                                (clk_ref, rst_n)
               bias_gen ┴───┴─► string currents, tails of gain_stage, detector, slicer
```

## Results

The table holds the schematic figures of the runs named under it. Corners are tt (3.3 V,
27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 85 C, bcs).

| row | limit | tt | slow | fast | bench, CPU time (tt / slow / fast) |
|---|---|---|---|---|---|
| osc_startup | at most 2 us | 0.33 us | 0.52 us | 0.13 us | oscillation, 207 / 320 / 227 s |
| osc_count | at most 3% | 0.54% | 1.26% | 0.73% | oscillation |
| q_loop_stable | at least 20 dB | 82 dB | 101 dB | 54 dB | oscillation |
| bias_startup | at most 10 us | 0 us | 0 us | 0 us | bias_startup (plain deck, 2 s, timed outside the deck) |
| ook_weak | 0 bit errors | 0 | 0 | 1 (open) | ook_weak, 555 / 675 / 542 s |
| ook_strong | 0 bit errors | 0 | 0 | 1 (open) | ook_strong, 778 / 1002 / 806 s |
| power | at most 6 mW, tt | 4.94 mW | | | ook_weak |
| startup_tuning | at most 4 codes, tt | 2 codes (coarse 72, trim 70) | | | startup, 1461 s |
| logic_bench | 0 failures | 0 | | | logic_bench (Icarus, 44 cases), 5 s |
| logic_reset | 0 unknown outputs | 0 | | | logic_reset (Icarus), under 1 s |
| q_threshold_low (own) | at least 28 | 0 (open) | 5 (open) | 0 (open) | q_tracking, 90 / 206 / 99 s |
| q_threshold_high (own) | at most 100 | above 127 (open) | above 127 (open) | above 127 (open) | q_tracking |

The figures come from `signoff sim signoff/eggwake.toml BENCH --corner CORNER` runs of
the committed circuits on 2026-12-24. The calibrated codes that each bench found by trim
are 70 (F) and 65 (Q) at tt, 70 and 86 at slow, 41 and 18 at fast. The full-Q oscillation's
Q thresholds are 76, 97 and 29. The rows of the model, the calibration bench, the dynamic
range, the layout and the logic's flow are not built yet and stand in `signoff/pending`.

Every figure above comes from the schematic (no block is drawn yet), from the run named in
its row. Noise injected in the transient testbenches is an estimate from .noise: ngspice's
devices are silent in transient, so the mixer model carries a seeded Gaussian source sized so
that the filter's output noise at f0 equals its .noise result (1.07 mV rms across
f0 +/- f0/Q at the filter output, tt). The whole-channel benches run at reltol 1e-3, the
oscillation bench at 1e-4. Rows that are not met yet, and parts of the specification that
are not built yet, are listed in `signoff/pending` with their reasons.

## Operating condition

The SoC must keep the mixer quiet (LO off) while calibration runs. The slicer doubles as the
oscillation detector, and an in-band signal during calibration would hold it high below the
Q threshold and pull the full-Q oscillation. data is held low until done.

## Running it

You need the sign-off tool `signoff` on the PATH, with ngspice 45, Icarus Verilog and the
IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
At present the run ends in SIGNOFF OPEN, because the rows in `signoff/pending` are open.
On a clean clone on 2026-12-24, `.ci/run` took 30 minutes on 8 cores (signoff runs the
benches side by side; the spec check took 1789 s) and ended in SIGNOFF OPEN with the figures
of the table above.

On a fresh machine these two commands do all the set-up (a Python environment in
`build/venv` and the logic's Icarus builds) and then run:

| command | what it does |
|---|---|
| `make signoff` | the main job: `signoff run signoff/eggwake.toml` over every corner |
| `make test` | the measurement tests (pytest) |

`.ci/run` installs the system packages it uses, runs both and fails when sign-off fails.
While you work, run one testbench at one corner, for example
`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/eggwake.toml oscillation --corner tt`.

Other targets: `make logic-bench` and `make logic-reset` run the logic's own testbenches,
`make sizing` prints the gm/ID tables and the filter sizes that the netlist comments quote,
and `make channel` writes `cir/eggwake_channel.sp` from `cir/channel_netlist.py`.

## Layout of the project

| folder | contents |
|---|---|
| `cir/` | one hand-written SPICE subcircuit a block; `eggwake_channel.sp` is written by its script |
| `rtl/` | `eggwake_cal.sv` and its d_cosim wrapper |
| `tb/` | testbenches: plain decks, Python command benches, the measurement code and the logic's benches |
| `sizing/` | gm/ID tables and filter sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases and the planted faults (`tests/faults/`) |
| `doc/` | the design review table and the design failures |

The model, the calibration bench, the bpf_core layout, the logic's flow and the datasheet
are not built yet.
