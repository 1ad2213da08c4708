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

The replica bias settles for several microseconds after power-up, so rows started in that time are not valid. A row started 1.2 us after a 100 ns ramp of every supply failed (tt, a transient outside the project's benches whose netlist is not recorded). The time to the first valid row is not measured.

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

## Model

The model (`pamvcocolumn/model.py`) fits a cubic to the divider-and-VCO staircase at the trimmed code, adds the counts that the ring's enable adds to a row through its kick on the loop bias (counted on the same bench with the ring enabled as a row enables it), and quantizes each window into tenths of a ring cycle with the phase drawn afresh, the ring's accumulated jitter and the front end's noise seeded. The jitter is Hajimiri's thermal estimate of a single-ended ring with the VCO cell's measured supply power and V_char at its weak-inversion floor of 4 kT/q, and the front end's noise is the CDS rms of `.noise` of pixel, sink, divider and V-to-I stage. Bench `agreement` compares the whole column with it at every corner, bench `noise` gives `read_noise_uv` from it at 85 C with quantization apart, and `make model` writes its ramp histogram, DNL, INL and a noise record of 4000 rows at each corner into `doc/model.rst`.

Only the first row after `vco_en` rises carries the kick. In rows read back to back the conversion control holds `vco_en` high, so every later row lacks the offset (1.91, 1.30 and 1.83 codes at tt, ss_cold and ff_hot, agreement run of the whole CI run of 24645f3, extracted core) and reads about that much lower than the model and than the first row. Bench `column` converts its test row right after its pixel row, so that row (row `test_path_gain`) is the one conversion of the benches that lacks the offset. Every other conversion is the first row of its own transient, and no bench compares a later row with the model or with a first row.

## Conversion control bench and flow

Bench `logic` (`make logic`) builds the self-checking testbench and the reset test in Icarus. The testbench drives strobes at each of the ten phases and on the edges between them at five ring rates, over-range in both directions, test mode, trim writes in the middle of a row and the eclipse flag inside and outside the signal window, and compares every code with a reference model of the conversion (`verif/conversion_model.sv`). The reset test checks every output for unknown values at every clock edge after reset. The planted fault `logic_bubble` (the phase decoder's bubble correction dropped) fails it.

Bench `flow` (`make flow`) runs the kit's stock OpenROAD flow on the RTL, then OpenSTA on the routed netlist with its parasitics at the slow and fast Liberty views with a 5% derate, with `ring_clk` at 500 MHz, and power at the typical view with `ring_clk` at 126 MHz and the gates' activities from the row's clock edges. The upper ring count, clocked through the prescaler's carry, reaches the falling-edge capture 0.133 ns late at the slow corner, and the clock tree's buffers on the ring side take most of the 164.3 uW, so `setup_slack`, `logic_power` and the goal `column_power_uw` stay in `signoff/pending`.

## Over-range

The `eclipse` detector compares the column with a threshold set by an hv diode against an hv device whose source sits on `col`, so both thresholds move together over process. It is biased while `psel` is high and flags a column below 213, 271 and 330 mV at ss_cold, tt and ff_hot, against a lowest legal level of 489 to 631 mV. The logic takes the flag through the signal window and forces 1023. `make overrange` converts a whole-column row at 2000 times full scale lit through the row, which read 1023 at tt with a column difference of only 70.9 mV (hand run, extracted core).

## Layout

The divider, the trim bank, the V-to-I stage and the VCO are drawn by short Magic Tcl scripts under `layout/`, and each has a configuration of kind analog in `signoff/` with one row on that cell alone. The column's benches run the divider, the trim bank and the VCO extracted (capacitance only). `make pictures` writes the PNGs in `doc/`.

| Cell | Picture |
|---|---|
| divider | `doc/divider_layout.png` |
| trim bank | `doc/trim_bank_layout.png` |
| V-to-I stage | `doc/vi_stage_layout.png` |
| VCO | `doc/vco_layout.png` |

## Results

Every figure below comes from one whole `.ci/run` on a clean clone (8 cores, 23 December 2026, commit 24645f3), from the `signoff run` of `signoff/pamvcocolumn.toml`, unless its row names another run. The divider, the trim bank and the VCO are extracted from their layouts (capacitance only), and every other cell is its schematic (xschem netlists with junction areas). The corners are tt (1.2 V, 3.3 V pixel supply, 27 C), ss_cold (1.08 V, 3.15 V, -20 C, resistors and capacitors at wcs) and ff_hot (1.32 V, 3.45 V, 85 C, bcs). Rows `model_agreement` and `read_noise` are judged against the Python model, fitted to block runs at the same corner. Every miss is listed in `signoff/pending`.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gain_error, after the trim search | +-1% | -0.06% (code 5) | -0.08% (code 58) | -0.25% (code 15) | `trim` |
| gain_mismatch, 20 fixed-seed samples | +-1% | -0.04% to +0.75% (codes 2 to 10) | | | `trim` |
| vco_span_mismatch, 20 fixed-seed samples | >= 83 MHz | 83.06 to 83.67 MHz | | | `trim` |
| trim_step, codes 0, 1 and 2 | <= 1% | 0.84% | 0.79% | 0.91% | `trim_step` |
| trim_coverage | >= 0% | 3.95% | 2.48% | 12.00% | `trim` |
| vco_span at the trimmed code | >= 83 MHz | 83.04 MHz | 83.39 MHz | 83.05 MHz | `trim` |
| inl at the corner's own trim code | <= 5 LSB (stretch 2) | 1.06 LSB | 11.04 LSB | 11.84 LSB | `agreement` |
| vco_fmax at -20 C and 85 C | <= 500 MHz | 394.2 to 411.5 MHz | 257.1 to 285.4 MHz | 452.6 to 457.5 MHz | `fmax` |
| vi_stability, reset level and top of the swing | >= 60 deg | 84.8 to 86.7 deg | 83.4 to 85.8 deg | 86.1 to 87.8 deg | `vi_loop` |
| vco_startup | <= 200 ns | 90.9 ns | 90.6 ns | 96.8 ns | `vco_start` |
| read_noise, estimate from .noise and the ring's jitter in the model, all at 85 C | <= 500 uV (stretch 350) | 386.8 uV at 85 C | 409.9 uV at 85 C | 365.1 uV at 85 C | `noise` |
| power_transistor, both supplies over the pixel row at swing 0.25 | <= 160 uW | 104.7 uW | | | `column` |
| logic_power, stock OpenROAD flow, typical Liberty | <= 160 uW | 164.3 uW | | | `flow` |
| setup_slack and hold_slack at slow and fast, 5% derate | >= 0 ns | setup -0.133 ns (slow), 0.521 ns (fast); hold 0.170 ns (slow), 0.070 ns (fast) | | | `flow` |
| route_violations | 0 | 0 | | | `flow` |
| logic_bench and logic_reset | 0 | 0 failures in 557568 checks, 0 unknown outputs | | | `logic` |
| convert_typical, mid-scale row at the nominal code 5 | +-25 LSB | +1.25 LSB | | | `column` |
| convert, mid-scale row at the corner's trim code | +-8 LSB | +1.25 LSB (read 511) | +18.82 LSB (read 528) | -18.36 LSB (read 491) | `agreement` |
| model_agreement, against the model | +-4 LSB | +1.10 LSB | -1.33 LSB | +3.42 LSB | `agreement` |

The agreement run trims each corner, takes the staircase at the code that its trim leaves, and converts three pixel rows there. Its rows read as follows (code, column swing and error against the model, whose offset for the enable's kick came to 1.91, 1.30 and 1.83 codes):

| Corner | Dark | Mid-scale | Near full scale |
|---|---|---|---|
| tt, code 5 | 11 (-0.01 mV, +1.10) | 511 (250.88 mV, +0.32) | 955 (473.93 mV, +0.03) |
| ss_cold, code 58 | 8 (-0.06 mV, -1.18) | 528 (250.59 mV, -0.57) | 959 (473.53 mV, -1.33) |
| ff_hot, code 15 | 11 (-0.03 mV, +1.21) | 491 (250.68 mV, +0.81) | 953 (473.34 mV, +3.42) |

The model carries the bow of the first ring's tuning curve, so the column agrees with it at every corner, while `convert`, taken against 2.0 codes/mV, misses by about 1.6 times the INL at ss_cold and ff_hot, in opposite directions. The model's offset for the enable's kick leaves about 1.1 codes of the dark level at tt and ff_hot and -1.2 at ss_cold (design failure "Dark rows above the model's pedestal").

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| pixel_lag, reset level after a full-scale frame against a dark one | +-0.5 mV | 0 mV | 0 mV | 0 mV | `pixel` |
| pixel_dark, column swing of a dark pixel | +-2 mV | 0.01 mV | 0.004 mV | 0.01 mV | `pixel` |
| sink_headroom, full-scale column above 0.45 V | >= 0 | 108.6 mV | 41.0 mV | 182.3 mV | `pixel` |
| follower_gain | >= 0.8 | 0.837 | 0.834 | 0.838 | `pixel` |
| test_path_gain, test-mode row at the nominal code | 1.98 to 2.02 codes/mV | 1.995 | | | `column` |
| eclipse_dark, eclipse_full_scale, eclipse_200x, eclipse_2000x | flags 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | `eclipse` |
| eclipse_margin, threshold below the lowest legal level | >= 100 mV | 285.3 mV | 276.4 mV | 301.3 mV | `eclipse` |
| eclipse_floor_margin, threshold above the column at 200 and 2000 times full scale | >= 100 mV | 270.1 mV | 212.2 mV | 327.9 mV | `eclipse` |
| eclipse_power | <= 3 uW | 0.52 uW | | | `eclipse` |
| replica_impedance at 100 kHz | <= 20 kOhm | 11.2 kOhm | 11.7 kOhm | 10.8 kOhm | `ring` |
| ring_supply, code moved per mV of `vdd` | +-0.2 LSB/mV | -0.86 | +0.45 | -0.67 | `ring` |
| ring_inl, frequency against stage current | <= 1.5 LSB | 1.61 LSB | 9.52 LSB | 8.65 LSB | `ring` |
| ring_reset_frequency | 100 to 160 MHz | 86.9 MHz | 76.1 MHz | 77.8 MHz | `ring` |

In the test row the column stepped 394.0 mV for the tester's 394.0 mV, and the sink's output cascode carried 0.03 nA with the sink off. The drawn cells pass their own configurations in the same run: the divider (ratio within 1% of the schematic's, DRC and LVS clean, and the planted fault `layout_divider_swap` caught by LVS and by the ratio row), the trim bank (largest step at a carry at most 0.90% of a C_in of 22 kit units), the V-to-I stage, and the VCO (ring span for a 0.19 V step at least 83 MHz). The planted fault `pixel_soft_reset` fails `pixel_lag`, as it must.

The span's end deficit d, which the trim measures at code 0, read 0.30%, -0.15% and 0.09% at the trimmed codes of tt, ss_cold and ff_hot. That is the tuning curve's cubic term (0.29%, -0.16% and 0.11% from a settled staircase of 21 levels, design failure "End deficit of the span"). The 0.50%, 0.01% and 0.30% of the run before came from the loop bias's recovery after the ring's enable and from the settling of a fall to the reset level, which the bench no longer has.

`make trim` (production trim through the test input, whole column, divider, bank and VCO extracted, run before the last change of the divider-and-VCO fixture, which it does not use) chose codes 5, 58 and 15 at tt, ss_cold and ff_hot and measured 2.000, 1.997 and 2.000 codes/mV there, with spans of 83.17, 83.25 and 83.42 MHz. At ss_cold its check at code 57 missed and it stepped to 58 (`doc/production_trim.rst`). `make crossings` (`doc/crossings.rst`, same core, run before the fixture's stand-ins and its present level timing) meets every block row at the six crossings, trims inside the bank wherever the bank reaches the target, and finds the gain at code 0 already 17.7% and 4.4% above the target at ff_hot_low and tt_low_bcs, both with bcs passives. The bank fails to reach the target with typical transistors and bcs passives at nominal supply as well (a case at 1.2 V and 27 C failed, a transient outside the project's benches whose netlist is not recorded), so the supply is not the sole cause. A trim made at 27 C moves the gain by -1.99% at -20 C and +0.39% at 85 C at the same code. The spread by its parts is in `doc/gain_spread.rst`.

### Run time

The whole `.ci/run` of commit 24d1c83 took 27.7 minutes of wall time on a clean clone with 8 cores and 195.5 core-minutes of CPU time (user and system time of every process that it started). Each bench's core-minutes below add up the CPU time of every ngspice process of the bench in that run, sampled every 5 s, 186.1 core-minutes in all. One one-row transient of the whole column (the agreement run's rows) took 6.4 to 7.1 minutes, 6.61 minutes in the median, so the run took 29.6 rows of CPU time (28.1 for ngspice alone) against the budget of 20. On 2 cores of the same speed the run would take at least 98 minutes of wall time.

| Bench | Runs | Minutes per run | Core-minutes | Rows |
|---|---|---|---|---|
| `agreement`: three rows | 9 | 6.4 to 7.1 | 59.9 | 9.1 |
| `trim` (codes 0 and 63, then the check, one session a run) | 23 | 2.3 to 2.9 | 59.0 | 8.9 |
| `agreement`: trim search with the staircase in its check, and the enable's offset | 3 | 8.1 to 8.5 | 24.8 | 3.7 |
| `column` (pixel row, then test row) | 1 | 12.7 | 12.7 | 1.9 |
| `ring` | 3 | 2.1 to 2.2 | 6.4 | 1.0 |
| `trim_step` (codes 0, 1 and 2) | 3 | 1.8 to 1.9 | 5.5 | 0.8 |
| `fmax` | 6 | 0.8 to 1.0 | 5.3 | 0.8 |
| `vco_cell` (VCO's own configuration) | 3 | 1.2 to 1.4 | 3.9 | 0.6 |
| `vco_start` | 3 | 1.1 to 1.2 | 3.4 | 0.5 |
| `noise` (.noise and a transient for the ring's jitter) | 3 | 1.0 | 3.0 | 0.4 |
| `eclipse` | 3 | 0.4 | 1.3 | 0.2 |
| `pixel`, `pixel_soft_reset`, `vi_loop`, the other drawn cells (10 runs seen by the 5 s sampling) | 10 | under 0.2 | 0.9 | 0.1 |
| OpenROAD (`flow`, 3.5 minutes), Icarus, Yosys, Magic, netgen, pytest and Python | | | 9.4 | 1.4 |

The run of commit 24645f3, with the same benches, took 21.6 minutes, 153.0 core-minutes and 29.4 rows, with a median row of 5.21 minutes, so every bench's minutes grew by about a quarter while the rows stayed within 0.2.

The run of commit ef0b502 took 170.6 ngspice core-minutes and 31.4 rows, and that of e7c1e7d 119.6 and 26.4. Since then the divider-and-VCO bench starts its ring without the enable's kick on the loop bias, drives its levels in rising order and sizes each slot from the ring's frequency (design failure "Shorter slots once the loop bias is settled"), so a trim search took about 2 instead of 3.1 minutes on the machine of those runs, and the agreement run takes its staircase in the transient of the code that its search checks. The model's offset for the enable's kick then added a transient of 3 us to each agreement run, and the logic, the flow, the eclipse detector and the model's noise bench came in. The rows are fixed by the specification's three corners and three levels, and with the column's two rows they make 11 of the 20. The 20 mismatch samples of `trim` take 7.8 rows by themselves, three transients of about 0.7 us each on the 170 devices of the divider, bank, VCO and latch input, which no bench timing removes (`ci_time` in `signoff/pending`).

## Fresh machine

The main job converts dark, mid-scale and near-full-scale pixels with the whole column at typical, each in its own one-row transient with the conversion control co-simulated, and prints their codes and column swings:

```
make deps column
```

The tests build everything from source, draw the cells, run `signoff run` on every configuration in `signoff/` (the column, the divider, the trim bank, the V-to-I stage and the VCO), the project's pytest, whose `signoff run` of the column also runs the logic's testbench and reset test and the stock OpenROAD flow, print a Yosys count of the flip-flops on each clock, and print `signoff/pending`:

```
make deps test
```

`make deps` installs Debian's `make` and `patch` and the Python package with pytest. `.ci/run` runs the same two steps. Outside CI, `make trim` runs the production trim at the three locked corners into `doc/production_trim.rst`, `make crossings` (about 12 minutes on 8 cores) rewrites `doc/crossings.rst`, `make model` writes `doc/model.rst`, `make overrange` converts a row at 2000 times full scale, and `make plots` draws the datasheet's plots from the last `make test` and `make model`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `d_cosim` (Icarus `ivlng`) | every bench |
| Icarus Verilog 13 | the conversion control in co-simulation and its testbench |
| xschem | netlists of the leaf cells |
| Magic, Netgen, KLayout | drawn cells, their extraction, LVS and pictures |
| Yosys with `read_slang` | flip-flop count of the conversion control |
| OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | the stock flow of the conversion control, bench `flow` |
| matplotlib (`make plots` only) | the datasheet's plots |
| Python 3 with NumPy and pytest | measurements, post-processing of benches, the `agreement` and `trim` benches, which drive ngspice in pipe mode |
| IHP SG13G2 open PDK under `$PDK_ROOT` | device models, standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `pixel`, `col_sink`, `test_switch`, `level_shifter`, `divider`, `trim_bank`, `vco_bias`, `vi_stage`, `ring_core`, `vco`, `phase_latch`, `eclipse` |
| `spice/` | `column.spice` (the column), `logic.spice` (co-simulation wrapper), bench-side `photodiode.spice`, `row_driver.spice` and the drivers' stand-ins `bench_drivers.spice` |
| `benches/` | ngspice decks of the sign-off benches and their shared fixtures |
| `rtl/`, `verif/` | conversion control, its self-checking testbench around a reference model and its reset test |
| `flow/` | configuration and scripts of the stock OpenROAD flow, and the Yosys script of the flip-flop count |
| `layout/` | Magic Tcl scripts of the drawn cells and the picture script |
| `pamvcocolumn/` | Python model, measurements, the trim, the divider-and-VCO session, the crossings, and the command benches (`agreement`, `trim`, `trim_step`, `noise`, `logic`, `flow`) |
| `tests/` | pytest, its cases and the planted faults |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | datasheet and its plot script, design review, design failures, untrimmed gain spread, crossings, production-trim and model records, layout pictures |
