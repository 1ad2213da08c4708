# pamvcocolumn

pamvcocolumn is the column readout hard macro of a rolling-shutter machine-vision image sensor in IHP SG13G2. A 3T pixel drives the column line, and a current-fed ring VCO converts the column voltage to a count in each of two 1.2 us windows of a 3 us row. The conversion control subtracts the two counts (digital CDS), so the 10-bit code is the difference between the pixel's reset and signal levels at 2.0 codes/mV over a 0.5 V swing.

The pixel's source follower drives the VCO's source-degenerated input transistor through a cap_cmim divider. The divider's internal node `vg` is reset to a replica bias once per row, while the column holds the signal level, so the small gate swing (about 0.15 V) keeps the tuning curve linear. Each row runs divider reset, signal window, pixel reset, then reset window. The divider's kT/C noise and charge injection are frozen on `vg` for the whole row and cancel in the difference of the two counts.

```
 photodiode -> pixel (3T, hv) -> col --+-- test_switch <- vtest
  (bench)      ^ rst  ^ sel            +-- col_sink (hv cascode, off in test mode) <- iref_col
               |      |                +-- divider + trim_bank (cap_cmim, hv switches) -> vg
          row_driver (bench)                                    ^ drst        ^ trim[5:0]
               ^                 vco_bias (replica) <- iref_vco -> vbias, the reset level of vg
               |                 vco: vg -> vi_stage (FVF loop, rppd) -> 5-stage current-fed ring -> ring[4:0], ring_clk
               |                 phase_latch: ring[4:0] sampled on strobe -> ph[4:0]
   column_ctrl (SystemVerilog, d_cosim in the benches): clk, row_start, ring_clk, ph[4:0] -> code[9:0], valid
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, no layout yet) in ngspice at the typical corner (tt, 1.2 V, 3.3 V pixel supply, 27 C), unless its row says otherwise. Each names the `signoff sim` bench that made it. Nothing here comes from an extracted layout or from the Python model, which is not built yet. The open items are listed in `signoff/pending`. The rows of `trim`, `trim_step`, `tuning`, `fmax`, `vi_loop` and `vco_start` come from the current-fed ring with the nominal code at 30; the other rows come from the first column, with the starved ring and the nominal code at 25, and were not run again.

| Row of the specification | Limit | Figure | Bench, corner |
|---|---|---|---|
| convert_typical: mid-scale code against 2.0 codes/mV x column swing, code 25 | +-25 LSB | +0.08 LSB (code 551 for a 271.5 mV swing) | `column`, tt |
| gain_error: gain after the trim search | +-1% | +0.44% (code 31) at tt, -0.01% (code 60) at ss_cold, -0.03% (code 3) at ff_hot | `trim`, each corner |
| gain_mismatch: 20 fixed-seed mismatch samples | +-1% | +0.06% to +0.76% | `trim`, tt |
| trim_coverage | >= 0% | 20.7% at tt, 1.74% at ss_cold, 2.40% at ff_hot | `trim`, each corner |
| trim_step | <= 1% | 0.90% at tt, 0.92% at ss_cold, 1.10% at ff_hot (codes 7 to 8) | `trim_step`, each corner |
| vco_span at the trimmed code | >= 83 MHz | 83.41 MHz at tt, 83.21 MHz at ss_cold, 83.22 MHz at ff_hot | `trim`, each corner |
| inl at the corner's own trim code | <= 5 LSB (stretch 2) | 3.18 LSB at tt, 0.77 at ss_cold, 6.31 at ff_hot | `tuning`, each corner |
| vco_fmax at -20 C and 85 C, code 63, saturated step | <= 500 MHz | 391.5 MHz at tt and 285.2 MHz at ss_cold at -20 C, 462.0 and 497.7 MHz at ff_hot; no ring_clk at 85 C at tt and ss_cold | `fmax`, each corner |
| vi_stability | >= 60 deg | 85.7 deg worst (tt) | `vi_loop`, each corner |
| vco_startup | <= 200 ns | 40.5 ns at tt, 54.4 ns at ss_cold, 60.2 ns at ff_hot | `vco_start`, each corner |
| read_noise at 85 C, estimate from .noise without the ring's jitter | <= 500 uV (stretch 350) | 381 uV at tt, 403 at ss_cold, 359 at ff_hot | `noise`, each corner |
| power_transistor, both supplies over one row | <= 160 uW | 98.8 uW (core 61.9, pixel supply 36.9) | `power`, tt |
| model_agreement, straight-line stand-in for the model | +-4 LSB | -1.6, -5.4 and -6.3 LSB at tt; up to -20 LSB at ff_hot | `agreement`, each corner |

Not run yet, because their parts are not built: `convert` (production trim), `logic_bench`, `logic_reset`, the flow's slack, routing and `logic_power`, and the goal `column_power_uw`. The reset residue of `vg` when `drst` falls is 0.47 mV at tt (`column`).

A row of the column without light still shows about 80 mV of column swing at tt. The pixel's reset is soft, so the row's own reset continues the photodiode's slow approach where the shutter's reset left it, and the code follows that measured swing.

Each bench prints its own run time as `runtime_s`. In one whole `signoff run` on 8 cores, with eight runs in parallel, one run of each took:

| Bench | Run time |
|---|---|
| `tuning` | 420 to 540 s |
| `trim` (search of four runs and the span) | about 300 s |
| `trim_step` (eleven codes) | about 760 s |
| `noise` | about 1 s |
| `vi_loop` | under 1 s |
| `vco_start` | 60 to 70 s |
| `power` (one row of the whole column) | about 420 s |
| `agreement` (block run and one row) | 470 to 530 s |
| `column` (one row of the whole column) | about 15 minutes when every core is busy |

## Fresh machine

The main job converts dark, mid-scale and near-full-scale pixels with the whole column at typical, each in its own one-row transient with the conversion control co-simulated, and prints their codes and column swings:

```
make deps column
```

The tests build everything from source, run `signoff run` on `signoff/pamvcocolumn.toml`, the project's pytest and the Icarus testbench of the conversion control, print a Yosys count of the flip-flops on each clock, and print `signoff/pending`:

```
make deps test
```

`make deps` installs Debian's `make` and `patch` and the Python package with pytest. `.ci/run` runs the same two steps.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `d_cosim` (Icarus `ivlng`) | every bench |
| Icarus Verilog 13 | the conversion control in co-simulation and its testbench |
| xschem | netlists of the leaf cells |
| Yosys with `read_slang` | flip-flop count of the conversion control |
| Python 3 with NumPy and pytest | measurements, post-processing of benches, the `agreement` bench |
| IHP SG13G2 open PDK under `$PDK_ROOT` | device models, standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `pixel`, `col_sink`, `test_switch`, `level_shifter`, `divider`, `trim_bank`, `vco_bias`, `vi_stage`, `vco`, `phase_latch` |
| `spice/` | `column.spice` (the column), `logic.spice` (co-simulation wrapper), bench-side `photodiode.spice` and `row_driver.spice` |
| `benches/` | ngspice decks of the sign-off benches and their shared fixtures |
| `rtl/`, `verif/` | conversion control and its Icarus testbench |
| `flow/` | Yosys script of the flip-flop count |
| `pamvcocolumn/` | Python measurements and the `agreement` bench |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | design review table and design failures |
