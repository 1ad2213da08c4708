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
               |                 eclipse: col below its lowest legal level while psel -> flag
   column_ctrl (SystemVerilog, d_cosim in the benches): clk, row_start, ring_clk, ph[4:0], eclipse -> code[9:0], valid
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
| `eclipse_en`, `eclipse` | in, out | enable of the over-range detector (`psel`) and its flag, a column below its lowest legal level |
| `vdd`, `vddpix`, `vrst`, `vss` | supply | 1.2 V core, 3.3 V pixel supply, 2.0 V pixel reset rail, ground |

The conversion control is `column_ctrl` in `rtl/column_ctrl.sv`.

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n` | in | 50 MHz row clock and active-low reset |
| `row_start` | in | pulse that starts a row |
| `ring_clk`, `ph[4:0]` | in | ring clock and latched phases |
| `test_mode`, `trim_load`, `trim_in[5:0]` | in | test mode and trim write; a written code reaches the bank at the next `row_start` |
| `eclipse` | in | over-range flag, taken through the signal window; the row then reads 1023 |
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

In the column rows the row driver, the shutter's OR gates and the logic's output and input buffers are stand-ins (`spice/bench_drivers.spice`): bridges with the output resistance in both states and the output capacitance of the kit cells that they stand for, with edges and delays matched into each block, and the input buffers' 3.75 fF on `ring_clk` and the phases. `benches/drivers.sp` measures the kit cells at tt against their stand-ins. The pixel and noise benches keep the transistor row driver.

## Trim

Every trim uses one method (`pamvcocolumn/trim.py`): the production trim, the bench `trim` and the trim search of the agreement run. The gain at a code is the slope between 21% and 79% of the swing (0.106 V and 0.394 V). The trim measures it at two codes, with the span over the whole swing at the first, and interpolates between the two measured gains. It takes the code whose interpolated gain error lies nearest to d - 0.4% + s/2, where d is the span's end deficit against the 21%/79% chord and s the step at that code, so that the gain stays within 1% and the span reaches 83 MHz together. It then measures the gain and span again at that code, takes one code's step when the gain lies beyond 1% or the span short of 83 MHz, and reports what it measured at the code that it leaves.

| Trim | Measures | Codes |
|---|---|---|
| `make trim` (production) | test rows of the whole column through `vtest`: steps of 0.106 V, 0.394 V and 0.5 V below 1.07 V, lower level first, each its own ngspice process | 0 and 31, because the 79% row saturates above 2.58 codes/mV |
| bench `trim` and the agreement run | ring frequency on the divider-and-VCO bench at the same levels, in one ngspice session so that a mismatch sample keeps its draw | 0 and 63 |

`make trim` runs the production trim at tt, ss_cold and ff_hot through `signoff sim` (divider, trim bank and VCO extracted) and writes `doc/production_trim.rst`, failures too. Every row prints its column step against the `vtest` step and the current that the tester supplies, and a row whose column step differs from the tester's by more than 5% stops the trim. `--rows-per-level N` averages N rows at each level, which a tester needs and a simulation does not.

## Logic power

The conversion control clocks a flip-flop only at the edges where it can change. The row clock `clk` feeds two clock gates and no flip-flop. `row_clock` runs while a row runs and clocks the three low bits of the row counter, and a second gate passes it to the five upper bits and `row_active` only when one of them changes. `event_clock` runs only at the edges where some other register changes (22 of the 150 edges of a row) and feeds eight gates, one for each register group, each enabled when its group changes or loads. A group gate on `event_clock` sees 22 input edges a row instead of the 150 it would see on `clk`. The ring side is unchanged: `ring_clk` reaches the two prescaler bits only inside the windows, the eight upper bits count the prescaler's carry, and each capture register loads once a strobe.

The estimate counts the energy of every clock edge that reaches a flip-flop or a clock gate, from the typical Liberty `sg13g2_stdcell_typ_1p20V_25C.lib` of the kit (1.2 V, 25 C), and divides the energy of one row by its 3 us. Rows run back to back, and `ring_clk` runs at 150 MHz in both windows, the middle of the ring's target at the reset level plus half the step of a mid-scale row. The edges of a row are those that the logic testbench prints in its line "clock edges in a row". Before is the conversion control before its clocks were gated (commit f6fe093).

| Register group | Flip-flops | Edges a row, before | Edges a row, after | Before (uW) | After (uW) |
|---|---|---|---|---|---|
| Row counter | 9 | 150 | 150 (3), 19 (6) | 15.96 | 6.67 |
| `psel`, `prst`, `drst`, `vco_en`, `valid`, the strobe and the ring counter gates | 13 | 22 | 6 (5), 12 (5), 12 (3) | 3.38 | 1.49 |
| Test mode and trim | 13 | 22 | 0, and 2 for a trim write | 3.38 | 0.00 |
| Phase and results | 46 | 8 | 4 (5), 2 (14), 1 (13), 1 (14) | 4.35 | 0.89 |
| Clock gates of the row clock, 3 before and 11 after | | 450 | 626 | 4.42 | 6.69 |
| Ring prescaler | 2 | 384 | 384 | 9.08 | 9.08 |
| Ring upper count | 8 | 96 | 96 | 9.08 | 9.08 |
| Ring captures | 22 | 4 | 4 | 1.04 | 1.04 |
| Clock gates of `ring_clk`, 4 | | 450, 450, 36 and 36 | the same | 9.60 | 9.60 |
| Total | 113 | | | 60.3 | 44.5 |

Where a group has several clocks after the change, the edges of each are given with its number of flip-flops in parentheses. The edges of clock gates are those at their CLK pins, summed over the gates. Each edge is priced as follows, each figure the sum of the rise and fall tables at an input transition of 0.174 ns, which an `sg13g2_lgcp_1` gives when it drives about 40 fF.

| Cell and pin | Liberty table | Energy |
|---|---|---|
| `sg13g2_dfrbpq_1`, CLK | internal_power of pin CLK when `D * RESET_B * Q` (no load index), plus 2.77 fF of pin capacitance at 1.2 V | 35.5 fJ a cycle |
| `sg13g2_lgcp_1`, CLK | internal_power of pin CLK, plus 4.94 fF of pin capacitance | 22.6 fJ a cycle, enabled or not |
| `sg13g2_lgcp_1`, GCLK | internal_power of pin GCLK related to CLK, at a load of 0.039 pF | 14.2 fJ an enabled cycle |
| `sg13g2_lgcp_1`, GATE | internal_power of pin GATE, plus 2.30 fF of pin capacitance | 51.6 fJ an enable pulse |

A flip-flop that holds a zero takes 24.9 fJ a cycle, so the flip-flop rows are an upper bound, and the CLK energy moves by less than 2% between transitions of 0.0966 and 0.3294 ns. The enable pulses are counted once a `clk` cycle: 19 for the gate of the upper row count, 6 for the gate of `event_clock`, 26 for the eight group gates and 14 for the four gates of the ring side. The estimate leaves out the combinational cells, the output transitions of flip-flops that change (the same before and after), the clock tree and the wires. Leakage is 0.14 uW for the 755 cells that `make stat` maps (cell_leakage_power of the same Liberty).

The clock energy alone takes 44.5 uW of the logic's 45 uW allowance, and 28.8 uW of it is on the ring side, so nothing is left for the combinational logic or the clock tree. At the present ring's row average of about 107 MHz (86.9 MHz at the reset level and 128.4 MHz in the reset window of a row at swing 0.25, from the rows `ring_reset_frequency` and `vco_span` at tt under Results) the total is 36.6 uW.

## Layout

The divider, the trim bank, the V-to-I stage and the VCO are drawn by short Magic Tcl scripts under `layout/`, and each has a configuration of kind analog in `signoff/` with one row on that cell alone. The column's benches run the divider, the trim bank and the VCO extracted (capacitance only). `make pictures` writes the PNGs in `doc/`.

| Cell | Picture |
|---|---|
| divider | `doc/divider_layout.png` |
| trim bank | `doc/trim_bank_layout.png` |
| V-to-I stage | `doc/vi_stage_layout.png` |
| VCO | `doc/vco_layout.png` |

## Results

Every figure below comes from one whole `.ci/run` on a clean clone (8 cores, 23 December 2026, commit e7c1e7d), from the `signoff run` of `signoff/pamvcocolumn.toml`, unless its row names another run. The divider, the trim bank and the VCO are extracted from their layouts (capacitance only), and every other cell is its schematic (xschem netlists with junction areas). The corners are tt (1.2 V, 3.3 V pixel supply, 27 C), ss_cold (1.08 V, 3.15 V, -20 C, resistors and capacitors at wcs) and ff_hot (1.32 V, 3.45 V, 85 C, bcs). Nothing here comes from the Python model, which is not built yet. Every miss is listed in `signoff/pending`.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gain_error, after the trim search | +-1% | -0.06% (code 5) | -0.08% (code 58) | -0.25% (code 15) | `trim` |
| gain_mismatch, 20 fixed-seed samples | +-1% | -0.04% to +0.75% (codes 2 to 10) | | | `trim` |
| vco_span_mismatch, 20 fixed-seed samples | >= 83 MHz | 83.06 to 83.67 MHz | | | `trim` |
| trim_step, codes 0, 1 and 2 | <= 1% | 0.84% | 0.79% | 0.91% | `trim_step` |
| trim_coverage | >= 0% | 3.95% | 2.48% | 12.00% | `trim` |
| vco_span at the trimmed code | >= 83 MHz | 83.04 MHz | 83.39 MHz | 83.05 MHz | `trim` |
| inl at the corner's own trim code | <= 5 LSB (stretch 2) | 1.07 LSB | 11.04 LSB | 11.83 LSB | `agreement` |
| vco_fmax at -20 C and 85 C | <= 500 MHz | 394.2 to 411.5 MHz | 257.1 to 285.4 MHz | 452.6 to 457.5 MHz | `fmax` |
| vi_stability, reset level and top of the swing | >= 60 deg | 84.8 to 86.7 deg | 83.4 to 85.8 deg | 86.1 to 87.8 deg | `vi_loop` |
| vco_startup | <= 200 ns | 90.9 ns | 90.6 ns | 96.8 ns | `vco_start` |
| read_noise, estimate from .noise without the ring's jitter, all at 85 C | <= 500 uV (stretch 350) | 384.2 uV at 85 C | 404.8 uV at 85 C | 363.3 uV at 85 C | `noise` |
| power_transistor, both supplies over the pixel row at swing 0.25 | <= 160 uW | 104.4 uW | | | `column` |
| convert_typical, mid-scale row at the nominal code 5 | +-25 LSB | +1.25 LSB | | | `column` |
| convert, mid-scale row at the corner's trim code | +-8 LSB | +1.25 LSB (read 511) | +19.82 LSB (read 529) | -18.36 LSB (read 491) | `agreement` |
| model_agreement, straight-line stand-in for the model | +-4 LSB | +3.01 LSB | +20.27 LSB | -17.14 LSB | `agreement` |

The agreement run trims each corner, takes the staircase at the code that its trim leaves, and converts three pixel rows there. Its rows read as follows (code, column swing and error against the straight line through the gain measured at that code):

| Corner | Dark | Mid-scale | Near full scale |
|---|---|---|---|
| tt, code 5 | 11 (-0.01 mV, +3.01) | 511 (250.88 mV, +1.55) | 955 (473.93 mV, -0.29) |
| ss_cold, code 58 | 9 (-0.02 mV, +1.03) | 529 (250.59 mV, +20.27) | 959 (473.53 mV, +4.78) |
| ff_hot, code 15 | 11 (-0.02 mV, +3.05) | 491 (250.68 mV, -17.14) | 952 (473.34 mV, -0.38) |

At ss_cold and ff_hot the mid-scale miss is the bow of the first ring's tuning curve, about 1.6 times its INL, in opposite directions at the two corners. The dark rows read 1 to 3 codes above the pedestal, part of which comes from the loop bias's recovery after the ring's enable in the column (design failure "Loop bias after the ring's enable"). The divider-and-VCO bench starts its ring without that kick and reads the settled curve, so the gain that it measures at a code is 0.2 to 0.3% lower than before, and at tt the trim now lands the column's gain nearer the target (near-full-scale error -0.29 LSB against -2.79).

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| pixel_lag, reset level after a full-scale frame against a dark one | +-0.5 mV | 0 mV | 0 mV | 0 mV | `pixel` |
| pixel_dark, column swing of a dark pixel | +-2 mV | 0.01 mV | 0.004 mV | 0.01 mV | `pixel` |
| sink_headroom, full-scale column above 0.45 V | >= 0 | 108.6 mV | 41.0 mV | 182.3 mV | `pixel` |
| follower_gain | >= 0.8 | 0.837 | 0.834 | 0.838 | `pixel` |
| test_path_gain, test-mode row at the nominal code | 1.98 to 2.02 codes/mV | 1.9975 (code 795 for 394.0 mV) | | | `column` |
| replica_impedance at 100 kHz | <= 20 kOhm | 11.2 kOhm | 11.7 kOhm | 10.8 kOhm | `ring` |
| ring_supply, code moved per mV of `vdd` | +-0.2 LSB/mV | -0.86 | +0.45 | -0.67 | `ring` |
| ring_inl, frequency against stage current | <= 1.5 LSB | 1.61 LSB | 9.52 LSB | 8.65 LSB | `ring` |
| ring_reset_frequency | 100 to 160 MHz | 86.9 MHz | 76.1 MHz | 77.8 MHz | `ring` |

In the test row the column stepped 394.0 mV for the tester's 394.0 mV, and the sink's output cascode carried 0.03 nA with the sink off. The drawn cells pass their own configurations in the same run: the divider (ratio within 1% of the schematic's, DRC and LVS clean, and the planted fault `layout_divider_swap` caught by LVS and by the ratio row), the trim bank (largest step at a carry at most 0.90% of a C_in of 22 kit units), the V-to-I stage, and the VCO (ring span for a 0.19 V step at least 83 MHz). The planted fault `pixel_soft_reset` fails `pixel_lag`, as it must.

The span's end deficit d, which the trim measures at code 0, read 0.30%, -0.15% and 0.09% at the trimmed codes of tt, ss_cold and ff_hot. That is the tuning curve's cubic term (0.29%, -0.16% and 0.11% from a settled staircase of 21 levels, design failure "End deficit of the span"). The 0.50%, 0.01% and 0.30% of the run before came from the loop bias's recovery after the ring's enable and from the settling of a fall to the reset level, which the bench no longer has.

`make trim` (production trim through the test input, whole column, divider, bank and VCO extracted, run before the last change of the divider-and-VCO fixture, which it does not use) chose codes 5, 58 and 15 at tt, ss_cold and ff_hot and measured 2.000, 1.997 and 2.000 codes/mV there, with spans of 83.17, 83.25 and 83.42 MHz. At ss_cold its check at code 57 missed and it stepped to 58 (`doc/production_trim.rst`). `make crossings` (`doc/crossings.rst`, same core, run before the fixture's stand-ins and its present level timing) meets every block row at the six crossings, trims inside the bank wherever the bank reaches the target, and finds the gain at code 0 already 17.7% and 4.4% above the target at ff_hot_low and tt_low_bcs, where the first ring's gain follows 1/vdd. A trim made at 27 C moves the gain by -1.99% at -20 C and +0.39% at 85 C at the same code. The spread by its parts is in `doc/gain_spread.rst`.

### Run time

The whole `.ci/run` took 17.7 minutes of wall time on a clean clone with 8 cores and 124.3 core-minutes of CPU time (user and system time of every process that it started). Each bench's core-minutes below add up the CPU time of every ngspice process of the bench in that run, sampled every 5 s, 119.6 core-minutes in all. One one-row transient of the whole column (the agreement run's rows) took 4.4 to 4.8 minutes, 4.53 minutes in the median, so the run took 27.4 rows of CPU time (26.4 for ngspice alone) against the budget of 20.

| Bench | Runs | Minutes per run | Core-minutes | Rows |
|---|---|---|---|---|
| `trim` (codes 0 and 63, then the check, one session a run) | 23 | 1.8 to 1.9 | 42.1 | 9.3 |
| `agreement`: three rows | 9 | 4.4 to 4.8 | 41.2 | 9.1 |
| `agreement`: trim search with the staircase in its check | 3 | 3.2 to 3.4 | 9.9 | 2.2 |
| `column` (pixel row, then test row) | 1 | 8.7 | 8.7 | 1.9 |
| `ring` | 3 | 1.5 to 1.6 | 4.6 | 1.0 |
| `trim_step` (codes 0, 1 and 2) | 3 | 1.2 to 1.3 | 3.7 | 0.8 |
| `fmax` | 6 | 0.5 to 0.7 | 3.6 | 0.8 |
| `vco_cell` (VCO's own configuration) | 3 | 0.8 to 1.0 | 2.7 | 0.6 |
| `vco_start` | 3 | 0.8 to 0.9 | 2.5 | 0.6 |
| `pixel`, `pixel_soft_reset`, `noise`, `vi_loop`, the other drawn cells | 14 | under 0.2 | 0.4 | 0.1 |
| Yosys, Icarus, Magic, netgen, pytest and Python | | | 4.7 | 1.0 |

The run of commit ef0b502 took 170.6 ngspice core-minutes and 31.4 rows. The divider-and-VCO bench now starts its ring without the enable's kick on the loop bias, drives its levels in rising order and sizes each slot from the ring's frequency (design failure "Shorter slots once the loop bias is settled"), so a trim search takes 1.8 instead of 3.1 minutes, and the agreement run takes its staircase in the transient of the code that its search checks. The rows are fixed by the specification's three corners and three levels, and with the column's two rows they make 11 of the 20. The 20 mismatch samples of `trim` take 8.1 rows by themselves, three transients of about 0.7 us each on the 170 devices of the divider, bank, VCO and latch input, which no bench timing removes (`ci_time` in `signoff/pending`).

## Fresh machine

The main job converts dark, mid-scale and near-full-scale pixels with the whole column at typical, each in its own one-row transient with the conversion control co-simulated, and prints their codes and column swings:

```
make deps column
```

The tests build everything from source, draw the cells, run `signoff run` on every configuration in `signoff/` (the column, the divider, the trim bank, the V-to-I stage and the VCO), the project's pytest and the Icarus testbench of the conversion control, print a Yosys count of the flip-flops on each clock, and print `signoff/pending`:

```
make deps test
```

`make deps` installs Debian's `make` and `patch` and the Python package with pytest. `.ci/run` runs the same two steps. Outside CI, `make trim` runs the production trim at the three locked corners into `doc/production_trim.rst`, and `make crossings` (about 12 minutes on 8 cores) rewrites `doc/crossings.rst`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `d_cosim` (Icarus `ivlng`) | every bench |
| Icarus Verilog 13 | the conversion control in co-simulation and its testbench |
| xschem | netlists of the leaf cells |
| Magic, Netgen, KLayout | drawn cells, their extraction, LVS and pictures |
| Yosys with `read_slang` | flip-flop count of the conversion control |
| Python 3 with NumPy and pytest | measurements, post-processing of benches, the `agreement` and `trim` benches, which drive ngspice in pipe mode |
| IHP SG13G2 open PDK under `$PDK_ROOT` | device models, standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `pixel`, `col_sink`, `test_switch`, `level_shifter`, `divider`, `trim_bank`, `vco_bias`, `vi_stage`, `ring_core`, `vco`, `phase_latch` |
| `spice/` | `column.spice` (the column), `logic.spice` (co-simulation wrapper), bench-side `photodiode.spice`, `row_driver.spice` and the drivers' stand-ins `bench_drivers.spice` |
| `benches/` | ngspice decks of the sign-off benches and their shared fixtures |
| `rtl/`, `verif/` | conversion control and its Icarus testbench |
| `flow/` | Yosys script of the flip-flop count |
| `layout/` | Magic Tcl scripts of the drawn cells and the picture script |
| `pamvcocolumn/` | Python measurements, the trim, the divider-and-VCO session, the crossings and the `agreement` and `trim` command benches |
| `tests/` | pytest, its cases and the planted faults |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | design review, design failures, untrimmed gain spread, crossings and production-trim records, layout pictures |
