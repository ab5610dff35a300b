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

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet), from the run named in
its row. Noise injected in the transient testbenches is an estimate from .noise: the mixer
model carries a seeded Gaussian source sized so that the filter's output noise at f0 equals
its .noise result, because ngspice's devices are silent in transient. Rows that are not met
yet, and parts of the specification that are not built yet, are listed in `signoff/pending`
with their reasons.

## Operating condition

The SoC must keep the mixer quiet (LO off) while calibration runs. The slicer doubles as the
oscillation detector, and an in-band signal during calibration would hold it high below the
Q threshold and pull the full-Q oscillation. data is held low until done.

## Running it

You need the sign-off tool `signoff` on the PATH, with ngspice 45, Icarus Verilog and the
IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
At present the run ends in SIGNOFF OPEN, because the rows in `signoff/pending` are open.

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
