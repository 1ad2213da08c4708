# pamvcocolumn

pamvcocolumn is the column readout hard macro of a rolling-shutter machine-vision image sensor in IHP SG13G2. A 3T pixel drives the column line, and a current-starved ring VCO converts the column voltage to a count in each of two 1.2 us windows of a 3 us row. The conversion control subtracts the two counts (digital CDS), so the 10-bit code is the difference between the pixel's reset and signal levels at 2.0 codes/mV over a 0.5 V swing.

The pixel resets hard from its own rail `vrst` (2.0 V), so its reset level does not depend on the previous frame. Its source follower drives the VCO's source-degenerated input transistor through a cap_cmim divider. The divider's internal node `vg` is reset to a replica bias once per row, while the column holds the signal level, so the small gate swing (about 0.15 V) keeps the tuning curve linear. Each row runs divider reset, signal window, pixel reset, then reset window. The divider's kT/C noise and charge injection are frozen on `vg` for the whole row and cancel in the difference of the two counts. A 6-bit bank of equal cap_cmim units trims the divider's ratio, and the production trim sets it from two test rows through the column's test input.

```
 photodiode -> pixel (3T, hv) -> col --+-- test_switch <- vtest
  (bench)      ^ rst  ^ sel            +-- col_sink (hv cascode, off in test mode) <- iref_col
               |      |                +-- divider + trim_bank (cap_cmim, hv switches) -> vg
          row_driver (bench)                                    ^ drst        ^ trim[5:0]
               ^                 vco_bias (1:4 replica) <- iref_vco -> vbias, the reset level of vg
               |                 vco: vg -> vi_stage (FVF loop, rppd) -> ring_core (5-stage starved ring) -> ring[4:0], ring_clk
               |                 phase_latch: ring[4:0] sampled on strobe -> ph[4:0]
   column_ctrl (SystemVerilog, d_cosim in the benches): clk, row_start, ring_clk, ph[4:0] -> code[9:0], valid
```

## Ports

The analog column is the subcircuit `column` in `spice/column.spice`.

| Port | Direction | Function |
|---|---|---|
| `pd` | inout | photodiode node of the pixel, driven by the bench's photodiode |
| `rst`, `sel` | in | pixel reset and select from the row driver, 3.3 V levels |
| `col` | inout | column line |
| `vtest` | in | tester's level in test mode |
| `iref_col` | in | 2 uA reference of the column sink |
| `sink_en`, `test_en`, `drst` | in | sink enable, test switch and divider reset, at 1.2 V levels |
| `trim0` to `trim5` | in | trim code of the bank |
| `iref_vco` | in | 0.5 uA reference of the replica bias |
| `vco_en`, `strobe` | in | ring enable and phase-latch strobe |
| `ring0` to `ring4`, `ring_clk` | out | ring phases and counting clock |
| `ph0` to `ph4` | out | latched phases |
| `vdd`, `vddpix`, `vrst`, `vss` | supply | 1.2 V core, 3.3 V pixel supply, 2.0 V pixel reset rail, ground |

The conversion control is `column_ctrl` in `rtl/column_ctrl.sv`.

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n` | in | 50 MHz row clock and active-low reset |
| `row_start` | in | pulse that starts a row |
| `ring_clk`, `ph[4:0]` | in | ring clock and latched phases |
| `test_mode`, `trim_load`, `trim_in[5:0]` | in | test mode and trim write; a written code reaches the bank at the next `row_start` |
| `psel`, `prst`, `drst`, `strobe`, `vco_en`, `sink_en`, `test_en` | out | row sequence |
| `trim[5:0]` | out | trim code at the bank |
| `code[9:0]`, `diff[13:0]`, `valid` | out | code (difference plus a pedestal of 8, saturated), signed difference, result valid |

## Row timing

One row is 150 cycles of the 20 ns clock. Both windows are exactly 60 cycles.

| Cycle | Event |
|---|---|
| 0 | `row_start`; `psel` and `drst` rise; a written trim code reaches the bank |
| 14 | `drst` falls (column settled to the signal level) |
| 15 to 75 | signal window, strobes at both edges |
| 76 to 83 | `prst` high (pixel reset) |
| 89 to 149 | reset window, strobes at both edges |
| 150 | `psel` falls; the next row starts |

In test mode `psel` and `prst` stay low, the sink is off and the test switch connects `vtest` to the column. The tester drives the lower level up to cycle 75 and the higher level from cycle 76.

## Row driver

The row driver lies outside the macro, and the benches stand for it with `row_driver`. Besides the read row's `sel` (cycles 0 to 149) and `rst` (cycles 76 to 83), it drives the shutter row of the rolling shutter in the read row's reset cycles:

| Line of the shutter row | Rises | Falls |
|---|---|---|
| `rst` | cycle 76, with the read row's `rst` | cycle 84, with the read row's `rst` |
| `sel` | cycle 76 | cycle 85, after `rst` and before the reset window opens at cycle 89 |

While a pixel is deselected, its follower's source node floats up towards the photodiode. When `sel` rises, that node falls to the column and the follower's channel takes its charge from the photodiode, which drops by 75 to 96 mV (`pixel`, schematic, ss_cold to ff_hot). A shutter made with `sel` low never sees that drop while the row's own reset does, so a dark row read 226 codes. With the shutter row selected, both resets of a pixel end with its follower on and one other reset pixel on the column, and the drop cancels in the difference. The two followers share the sink's current until the shutter row is deselected, so the column steps down by about 40 mV at cycle 85 and lies within 3 mV of its final level at cycle 88.5, and the reset level lies about 14 mV lower than that of a pixel reset alone (`pixel`, tt). A threshold difference between the rows that share a pixel's two resets moves its dark level by about 0.15 mV of column swing per mV (`pixel`, tt), a fixed offset for each pair of rows.

## Production trim

`make trim` runs the production trim at typical on the schematic. It drives two test rows through `vtest` at the nominal code 25, with steps of 21% and 79% of the swing (0.106 V and 0.394 V below 1.07 V, lower level first), and takes the gain from their codes. The bank's units are equal, so the gain at any code follows from that one measurement, and the trim takes the code whose gain lies nearest to 1.0015 times the target. It measures the gain again at that code with two more rows and writes `build/trim/trim_record.json`. Every row prints its column step against the `vtest` step and the current that the tester supplies, and a row whose column step differs from the tester's by more than 5% stops the trim. `--rows-per-level N` averages N rows at each level, which a tester needs and a simulation does not. The bench `column_trimmed` runs the same trim on the whole column at every corner and then converts one mid-scale pixel row at the chosen code (row `convert`).

`make trim` at tt (schematic, 4 rows, 12.5 minutes on two cores) read codes 221 and 803 at code 25, chose code 24 and measured 2.000 codes/mV there.

## Layout

The divider, the trim bank, the V-to-I stage and the VCO are drawn by short Magic Tcl scripts under `layout/`, and each has a configuration of kind analog in `signoff/` with one row on that cell alone. The column's benches run the divider and the trim bank extracted (capacitance only). The drawn VCO passes DRC and LVS, but its ring nodes carry about 19 fF of wiring each and the extracted ring spans only about a third of the frequency that the column needs, so the column keeps the VCO's schematic (`signoff/pending`). `make pictures` writes the PNGs in `doc/`.

| Cell | Picture |
|---|---|
| divider | `doc/divider_layout.png` |
| trim bank | `doc/trim_bank_layout.png` |
| V-to-I stage | `doc/vi_stage_layout.png` |
| VCO | `doc/vco_layout.png` |

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, no layout yet) in ngspice at the typical corner (tt, 1.2 V, 3.3 V pixel supply, 27 C), unless its row says otherwise. Each names the `signoff sim` bench that made it. Nothing here comes from an extracted layout or from the Python model, which is not built yet. The open items are listed in `signoff/pending`.

| Row of the specification | Limit | Figure | Bench, corner |
|---|---|---|---|
| convert_typical: mid-scale code against 2.0 codes/mV x column swing, code 25 | +-25 LSB | +1.34 LSB (code 511 for a 250.8 mV swing) | `column`, tt |
| gain_error: gain after the trim search | +-1% | +0.29% (code 24) at tt, +0.06% (code 43) at ff_hot; about -6.5% at ss_cold, out of the bank's reach | `trim`, each corner |
| gain_mismatch: 20 fixed-seed mismatch samples | +-1% | +0.06% to +0.76% | `trim`, tt |
| trim_coverage | >= 0% | 17.0% at tt, 14.0% at ff_hot, about -6.5% at ss_cold | `trim`, each corner |
| trim_step | <= 1% | 0.89% at tt, 0.83% at ss_cold, 0.94% at ff_hot | `trim_step`, each corner |
| vco_span at the trimmed code | >= 83 MHz | 83.06 MHz at tt, 83.07 MHz at ff_hot, short at ss_cold | `trim`, each corner |
| inl at the corner's own trim code | <= 5 LSB (stretch 2) | 2.11 LSB at tt, 11.1 at ss_cold, 11.5 at ff_hot | `tuning`, each corner |
| vco_fmax at -20 C and 85 C | <= 500 MHz | 158 to 194 MHz | `tuning`, each corner |
| vi_stability | >= 60 deg | 84.4 deg worst (ss_cold, top of the swing) | `vi_loop`, each corner |
| vco_startup | <= 200 ns | 79 ns at tt, 76 ns at ss_cold, 75 ns at ff_hot | `vco_start`, each corner |
| read_noise at 85 C, estimate from .noise without the ring's jitter | <= 500 uV (stretch 350) | 381 uV at tt, 403 at ss_cold, 359 at ff_hot | `noise`, each corner |
| power_transistor, both supplies over one row | <= 160 uW | 94.2 uW (core 61.0, pixel supply 33.2) | `column`, tt, swing 0.25 |
| model_agreement, straight-line stand-in for the model | +-4 LSB | -1.6, -5.4 and -6.3 LSB at tt; up to -20 LSB at ff_hot | `agreement`, each corner |

Not run yet, because their parts are not built: `convert` (production trim), `logic_bench`, `logic_reset`, the flow's slack, routing and `logic_power`, and the goal `column_power_uw`. The reset residue of `vg` when `drst` falls is 0.79 mV at tt (`column`, swing 0.25).

A dark row reads 10 at tt, ss_cold and ff_hot (column swing -0.06, -0.05 and +0.08 mV; `column` at swing 0), against the pedestal of 8. The 2 codes come from the conversion at zero swing. Row `pixel_dark` of the `pixel` bench, the dark column swing with the row driver's shutter timing, is 0.01 mV at tt, 0.004 mV at ss_cold and 0.01 mV at ff_hot, and spans -1.5 to +1.21 mV (sigma 0.74 mV) over 20 mismatch samples at tt. A row at swing 0.475 reads 959 for a 473.9 mV column swing (`column`, tt), so the full swing does not clip.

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
| `xschem/` | leaf cells: `pixel`, `col_sink`, `test_switch`, `level_shifter`, `divider`, `trim_bank`, `vco_bias`, `vi_stage`, `ring_core`, `vco`, `phase_latch` |
| `spice/` | `column.spice` (the column), `logic.spice` (co-simulation wrapper), bench-side `photodiode.spice` and `row_driver.spice` |
| `benches/` | ngspice decks of the sign-off benches and their shared fixtures |
| `rtl/`, `verif/` | conversion control and its Icarus testbench |
| `flow/` | Yosys script of the flip-flop count |
| `layout/` | Magic Tcl scripts of the drawn cells and the picture script |
| `pamvcocolumn/` | Python measurements, the production trim, the crossings and the `agreement` and `column_trimmed` benches |
| `tests/` | pytest, its cases and the planted faults |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | design review, design failures, untrimmed gain spread, crossings record, layout pictures |
