Design review
=============

The plan of the column was reviewed before any design work by reading the requirements, the plan and the locked limits, with nothing simulated. A second reading of the plan added five cases (S1 to S5). This table keeps every finding, its fix and the test or run that covers it today. Where the covering run does not exist yet, the entry says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In test mode the column sink's 8 uA flowed through the test switch, whose on resistance rises with the level, so the column moved about 450 mV for a 500 mV step and the trim read the gain 10 to 16% low.
     - high
     - ``col_sink`` has an enable and is off in test mode, so the test switch carries only charging current.
     - Every test row of ``make trim`` prints the column step against the ``vtest`` step and the current that the tester supplies in the signal window, and the trim rejects a row whose column step differs from the tester's by more than 5%. The test row of bench ``column`` prints the sink's current in test mode (row ``test_path_gain``).
   * - R2
     - Two ring-rate counters, a 100 MHz row counter and free-running holding registers came to 188 uW or more for the column, against 160 uW.
     - high
     - 50 MHz row clock, at most four flip-flops at the ring rate, ``ring_clk`` gated to the windows, clock-gated holding registers.
     - CI prints a Yosys ``stat`` of the conversion control with the flip-flops on each clock (``make stat``). Row ``logic_power`` waits for the OpenROAD flow, which is not built yet.
   * - R3
     - An open-loop V-to-I stage with I R_s capped at 0.2 V carried only half of the gate swing and bowed the tuning curve by 7 to 19 LSB.
     - high
     - The input transistor sits in a flipped-voltage-follower loop that holds its current, so the degeneration carries nearly all of the gate swing.
     - Rows ``inl`` and ``vi_stability`` (benches ``agreement`` and ``vi_loop``) at every corner.
   * - R4
     - With C_u/C_in = 0.95% and the nominal design at code 32 the bank reached only -18.4% to +30.4%, and the code 0 to 1 step reached 1.005% at the fast corner.
     - high
     - C_u/C_in = 0.90% and the nominal design at code 25.
     - Rows ``trim_coverage``, ``gain_error`` (bench ``trim``) and ``trim_step`` at every corner.
   * - R5
     - Test levels in descending order took ``vg`` below its reset level, off the tuning curve.
     - medium
     - The hardware order is fixed, lower level first, and ``make trim`` sorts its two levels.
     - ``column_row.inc`` drives the lower ``vtest`` level up to cycle 75 and the higher one from cycle 76, and the tests of ``make trim`` give the levels in both orders.
   * - R6
     - A trim chord through the ends of the swing misses a parabolic bow at mid-scale by 1.5 times the INL.
     - medium
     - The trim's two levels sit at 21% and 79% of the swing, where the chord equals the least-squares slope of a parabolic bow.
     - Benches ``trim`` and ``trim_step`` take their gain between 0.106 V and 0.394 V.
   * - R7
     - The reset of ``vg`` left a residue of 3.5 to 4.6 mV at the slow cold corner, which scaled with the column's fall.
     - medium
     - The replica bias runs at 1:2 (at most 20 kOhm).
     - The ``column`` deck prints ``vg_reset_residue_mv``, ``v(vg) - v(vbias)`` when ``drst`` falls. Rows ``model_agreement`` and ``convert`` at ss_cold wait for the model and the production trim.
   * - S1
     - A rail-to-rail starved ring runs at about I/(5 C vdd), so 1.08 V with rppd low compounds to about 1.28 times the typical gain, beyond the bank's range, while the locked corners pair low supply with high resistance and cancel.
     - high
     - Still open. The ring's swing is to be made independent of vdd (a regulated ring rail), and the project's own configuration is to get trim-coverage rows at rppd low with 1.08 V and at rppd high with 1.32 V.
     - The ``trim`` deck was run once by hand on the schematic with tt transistors at 27 C. At 1.08 V with rppd and MIM at bcs the gains at codes 0 and 63 were 1.842 and 2.768 codes/mV (coverage 7.9%), and at 1.32 V with both at wcs 1.352 and 2.127 (coverage 6.3%, span 82.95 MHz against 83.0), against 1.659 and 2.565 (17.0%) at tt. The crossings move the gain by +11% and -18% and use most of the bank's reach before the process moves it, and ss_cold is already out of reach. No configuration row covers the crossings yet; listed in ``signoff/pending``.
   * - S2
     - No check times the strobe against ``ring_clk`` at the counter, which arrives about 1 ns later through buffer, clock gate and tree, so a strobe just after a ring edge can slip 10 codes.
     - high
     - The capture is chosen by the latched phase with margin for a delay difference, and the Icarus testbench delays ``ring_clk`` against the phase. Timing of the routed netlist at slow and fast waits for the flow.
     - ``verif/tb_column_ctrl.sv`` in CI (``make logic-tb``, not a sign-off row) with ring-clock delays of 0.1 to 1.0 ns and 0.45 of a ring cycle against the phase latch. The capture is exact for a delay difference up to half a ring cycle, 1.43 ns at 350 MHz. The logic bench on the routed netlist and the flow's timing of the two paths are not built yet.
   * - S3
     - The mid-scale budget took half the INL and 2.3 LSB of trim residual, while the error at mid-scale from a bow is 1.5 times the INL and the trim step alone leaves up to 4.5 LSB, about 11 LSB against 8.
     - high
     - Budget 1.5 times the INL and the full trim step, aim the trimmed gain at -0.3% to +0.6%, and hold the bow's INL below 2 LSB.
     - Row ``convert`` (bench ``agreement``) at every corner, with the aim of F2.
   * - S4
     - Two single test rows give the slope to 0.24% rms, so a few percent of columns would be recorded as trimmed above +1%.
     - medium
     - Average enough rows for each level (64 gives 0.03%) and measure the gain again at the chosen code before recording it.
     - ``python3 -m pamvcocolumn.trim --rows-per-level N`` averages N rows at each level (``make trim`` takes one, because simulated rows carry no noise) and measures the gain again at the chosen code before it writes the record. The tests of ``make trim`` show that averaged rows cancel a dither that single rows do not.
   * - S5
     - INL taken at the nominal code passes where the trimmed code, with a larger gate swing, would miss.
     - medium
     - The agreement run trims first, with the same method as ``trim``, and takes the staircase and the INL at the code that its trim leaves. vco_fmax comes from its own bench at code 63 and the largest step of a saturated pixel.
     - Bench ``agreement`` (row ``inl``) and bench ``fmax`` (row ``vco_fmax``).
   * - C1
     - A dark row read 174 and a near-full-scale row moved the column by only 446.7 mV. The shutter reset ran with ``sel`` low, and when ``sel`` rose for the row the photodiode dropped about 100 mV as the follower's channel formed. The row's own reset, with ``sel`` high, never saw that step, and the soft reset added lag.
     - high
     - A hard reset from the rail ``vrst`` (2.0 V). The column benches start a row after a preceding row's pixel. The row driver selects the shutter row with its reset, in the read row's reset cycles, so both resets of a pixel end in the same follower state and the select step cancels.
     - Rows ``pixel_lag``, ``pixel_dark``, ``sink_headroom`` and ``follower_gain`` (bench ``pixel``) at every corner, and the planted fault ``pixel_soft_reset``. Bench ``column`` reads a dark row as 10 at tt, ss_cold and ff_hot and a row at 0.475 V without clipping. The row pair's threshold mismatch leaves a dark offset of sigma 0.74 mV, listed in ``signoff/pending``.
   * - C2
     - A pixel far beyond full scale reads black, because ``vg`` is reset at the signal level.
     - high
     - The ``eclipse`` detector compares ``col`` with a threshold made by an hv diode against an hv input device whose source sits on the column, so both thresholds track over process (213, 271 and 330 mV at ss_cold, tt and ff_hot, against a lowest legal level of 489 to 631 mV). It is biased only while ``psel`` is high. The logic samples the flag through the signal window and forces the row's code to 1023.
     - Rows ``eclipse_dark``, ``eclipse_full_scale``, ``eclipse_200x``, ``eclipse_2000x``, ``eclipse_margin``, ``eclipse_floor_margin`` and ``eclipse_power`` of the project's configuration (bench ``eclipse``, pixel, sink and detector, every corner), the eclipse rows of the logic bench (row ``logic_bench``), and ``make overrange``, a whole-column row at 2000 times full scale lit through the row, which read 1023 at tt with a column difference of only 70.9 mV (hand run, schematic detector, divider, bank and VCO extracted).
   * - C3
     - A trim write in the middle of a row moved the bank's switches at once and shifted ``vg`` by about 3 mV (19 codes).
     - high
     - A holding register that reaches the switches only at ``row_start``, while ``drst`` is high.
     - ``verif/tb_column_ctrl.sv`` (``make logic-tb`` in CI) writes a code in the middle of a row and checks that the switches move only at the next ``row_start``.
   * - C4
     - A column falling from the previous reset level left up to 2 mV of residue on ``vg`` at ss_cold, with the replica above its 20 kOhm.
     - high
     - The replica runs at 1:4 (32 units, four rppd in parallel).
     - Row ``replica_impedance`` (bench ``ring``): 12.4 to 13.5 kOhm over the corners. Bench ``column`` prints ``vg_reset_residue_mv`` for a bright row that follows a preceding row at its reset level: 0.71 mV at ss_cold and 1.09 mV at ff_hot, both at swing 0.475 (``signoff sim`` bench ``column``, schematic core with the extracted divider and bank).
   * - C5, D2
     - A whole CI run took about 55 minutes before the corners, the production trim and the model were added, and the plan's budget came to about 577 core-minutes.
     - high
     - ``fmax`` on its own bench, ``power_transistor`` from the ``column`` run, benches ordered longest first, two codes and a check in the trim search with the span in the check, the production trim's test rows as parallel processes, the phase latch's input stage alone as the ring's load in the block benches, and the column rows at the blocks' 50 ps step with the logic's output drivers as kit cells.
     - The README's table of run times from a whole run. The whole ``.ci/run`` took 77.3 minutes on 8 cores (606 core-minutes), above the aim of 45: the block benches take about 240 core-minutes, and the column rows 365 at the 50 ps step with the logic's drivers as kit cells, since a row's time is the PSP evaluation of its transistors at every time point; listed in ``signoff/pending``.
   * - C6
     - ``vco_fmax`` covered only the top of the 0.5 V swing, while a saturated pixel moves the column by up to three times that.
     - medium
     - Bench ``fmax`` takes the frequency at code 63 with the column stepping from 0.1 V to 1.6 V, at -20 C and 85 C.
     - Row ``vco_fmax`` at every corner. The flow's timing at that frequency waits for the flow.
   * - C7
     - ``vi_loop`` combined its two injections approximately and loaded the stage with a stand-in mirror, and the divider-and-VCO benches left ``ring_clk`` unloaded.
     - medium
     - The exact two-injection expression, the ring itself with its latch and the logic's input inverters as the load, and the same inverters on ``ring_clk`` and the phases in ``divider_vco.inc``.
     - Row ``vi_stability`` at every corner.
   * - C8
     - A noise figure was labelled ss_cold although it was taken at 85 C.
     - low
     - Every noise figure in the README names its corner and its temperature.
     - The README's results table.
   * - D1
     - A ring that ignores ``vdd`` would put ss_cold at about 0.68 of the typical gain, beyond the bank's reach, because the first ring's edges are switch-limited at ss_cold.
     - high
     - A current-fed ring was built and compared with the first ring on bench ``ring`` at three corners and both supply ends. It met the supply target and brought ss_cold into reach, but its level shifters stopped ``ring_clk`` with the step of a saturated pixel at 85 C, so the column keeps the first ring. With the VCO drawn and extracted, R_s at 0.5/62 um and the nominal code at 5, the first ring trims inside the bank at every corner.
     - Rows ``gain_error``, ``trim_coverage`` and ``vco_span`` (bench ``trim``) at every corner, bench ``ring``, the document "Untrimmed gain spread" and the design failures of the ring. The ring's supply term, its INL and its reset-level frequency stay open in ``signoff/pending``, and ss_cold keeps less than 3% of coverage.
   * - D3
     - The power budget was stale, with the 1:4 replica and the measured pixel supply left out.
     - medium
     - The budget was rebuilt from measured figures with an allowance for each new block.
     - Row ``power_transistor`` (bench ``column`` at tt and swing 0.25). Row ``logic_power`` and the goal ``column_power_uw`` wait for the flow.
   * - D4
     - The mid-scale budget had lost the fix of S3.
     - medium
     - The trim took the code whose gain lay nearest to 1.0015 times the target. It now aims at d - 0.4% + s/2 (F2) in every trim.
     - Row ``convert`` (bench ``agreement``) at every corner, and the tests of ``make trim``.
   * - D5
     - A regulated ring rail or a buffered replica would be a feedback circuit without a stability or start-up row.
     - medium
     - Every added loop gets a phase-margin row and every added reference a start-up row. The column keeps the first ring and the unbuffered 1:4 replica, which add neither.
     - Rows ``vi_stability`` and ``vco_startup``.
   * - E1
     - The production trim predicted every code's gain from one measured code and the drawn unit ratio (126.2), while extraction and the curve's bend put the effective ratio at 111 to 133, so it picked code 56 at ss_cold (about -1.1%) and code 17 at ff_hot (about +1.2 to +1.8%) and never measured the gain at the code that it chose.
     - high
     - One method in ``pamvcocolumn/trim.py`` serves ``make trim``, bench ``trim`` and the agreement run: the gain at two codes, interpolated between the measured gains, measured again at the chosen code, one code's step when that check misses, and the measured gain and span reported.
     - Rows ``gain_error``, ``gain_mismatch`` and ``convert``; the tests of ``make trim`` with a fixed capacitance on ``vg``, a bent gain over the codes and levels in either order; the record of ``make trim`` at three corners (``doc/production_trim.rst``).
   * - E2
     - Half of the 20 mismatch samples trimmed to a gain error of -0.06 to +0.14% and spanned 82.83 to 82.99 MHz, because the full-swing span lies about 0.5% below the 21%/79% chord.
     - high
     - The trim measures the span's end deficit d at its first code and aims at d - 0.4% + s/2, the middle of the codes that meet the gain and the span together, and its check steps up one code when the span misses.
     - Rows ``vco_span`` and ``vco_span_mismatch`` (bench ``trim``, 20 samples at tt), ``gain_mismatch`` and ``trim_step``.
   * - E3
     - The agreement rows ran at the nominal code at every corner, so ss_cold converted at about 1.44 codes/mV and the top 30% of the codes went untested.
     - medium
     - One agreement run a corner trims first and converts at its own trimmed code.
     - Rows ``model_agreement``, ``convert`` and ``inl`` (bench ``agreement``) at every corner.
   * - E4
     - A whole run took 77 minutes and 606 core-minutes, and the two longest benches, ``column_trimmed`` and ``agreement``, started last.
     - high
     - One agreement run a corner replaces ``column_trimmed``, ``tuning`` and the agreement's own block run; the lock lists its rows first; ``make trim`` keeps the production trim on the whole column outside CI.
     - The README's table of core-minutes by bench from a whole run.
   * - E5
     - 113 flip-flops of the conversion control on ungated clocks took about 60 uW of clock energy (typical Liberty), against the logic's 45 uW.
     - medium
     - Every register group sits behind a clock gate that opens only at the edges where the group changes, and the row counter's upper bits take the row clock only when they change.
     - The estimate from the kit's Liberty in the README; row ``logic_power`` and the goal ``column_power_uw`` wait for the flow.
   * - E6
     - The layout fault's first line described a divider of 20 and 48 units.
     - low
     - The line describes the present divider (22 and 52 units).
     - The fault ``layout_divider_swap`` in ``signoff/divider.toml``.
   * - F1
     - A trim step of 0.75% would leave the bank a reach of 1.47, less than the measured spread with 3% at both ends needs.
     - high
     - The step stays. The window is opened by the end deficit, and the trim uses the step at the code in use.
     - Rows ``trim_step``, ``trim_coverage`` and ``vco_span_mismatch``.
   * - F2
     - Aiming at the middle of d - 0.4% to +1% lands up to +0.93%, which breaks the mid-scale budget of row ``convert``.
     - high
     - The trim aims at d - 0.4% + s/2, the low end of the window, and steps down only past +1%.
     - Rows ``convert`` and ``vco_span_mismatch``.
   * - F3
     - The CPU table assumed run times that the measured runs did not have, so the plan came to 350 to 470 core-minutes.
     - high
     - The budget is counted in rows of the same run. The bench's own drivers became stand-ins with the measured impedance of the kit cells, and ``trim_step`` runs only the codes where a step can be largest. The levels of the block benches keep 270 ns, because the loop bias still recovers after the ring's enable.
     - The README's table of core-minutes by bench and the minutes of one row, from a whole run: 27.7 minutes and 29.6 rows on 8 cores (commit 24d1c83), above the 20 rows of the budget, and listed in ``signoff/pending`` (``ci_time``). The block benches' slots were shortened once the ring started without the enable's kick (design failure "Shorter slots once the loop bias is settled").
   * - F4
     - With the trim search on the divider-and-VCO bench no CI run exercised the test switch, the sink's enable or the logic's test mode, and a search that did not settle would have left ``inl`` without a figure.
     - medium-high
     - The ``column`` run converts a test-mode row after its pixel row in the same transient, and the agreement run prints each figure as soon as it has it.
     - Row ``test_path_gain`` of the project's configuration (bench ``column`` at tt), rows ``inl`` and ``model_agreement``, and the record of ``make trim``.
   * - F5
     - The power budget left 7.6 uW for the ring's rework.
     - medium
     - The rework is funded by a low-current replica with a buffer. Neither is built yet.
     - Rows ``power_transistor`` and ``logic_power``, the goal ``column_power_uw``.
   * - G1
     - Documents held every row to carry the enable's kick, gave no power-up wait, and blamed the supply alone for the bcs miss.
     - medium
     - Corrected: first row only, power-up unmeasured, bcs passives too.
     - None: no bench runs these cases.
