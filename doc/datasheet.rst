pamvcocolumn datasheet
======================

pamvcocolumn is one column of readout for a rolling-shutter machine-vision image sensor in IHP SG13G2. A 3T pixel drives the column line, and the column voltage drives the source-degenerated input transistor of a current-starved ring VCO through a cap_cmim divider. The divider's internal node ``vg`` is reset once per row while the column holds the pixel's signal level, so the signal window counts the ring at its reset-level frequency and the reset window counts it at the frequency of the pixel's swing. The conversion control subtracts the two counts, each taken in tenths of a ring cycle from a ten-phase latch, and adds a pedestal of 8. A 0.5 V swing converts to 10 bits in a 3 us row at 2.0 codes/mV. A 6-bit bank of equal cap_cmim units trims the divider's ratio, and an over-range detector on the column forces 1023 for a pixel far beyond full scale.

Every figure below names its run. "Extracted" means the divider, the trim bank and the VCO (V-to-I stage and ring) extracted from their layouts with capacitance only, every other cell its schematic. Figures marked "model" come from the Python model, whose parameters are fitted to block simulations at the same corner. The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.15 V, -20 C, resistors and capacitors at their worst case) and ff_hot (1.32 V, 3.45 V, 85 C, best case).

Ports
-----

The analog column is the subcircuit ``column`` (``spice/column.spice``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``pd``
     - inout
     - photodiode node of the pixel
   * - ``rst``, ``sel``
     - in
     - pixel reset and select, 3.3 V levels
   * - ``col``
     - inout
     - column line
   * - ``vtest``
     - in
     - tester's level in test mode
   * - ``iref_col``, ``iref_vco``
     - in
     - 2 uA reference of the column sink, 0.5 uA reference of the replica bias
   * - ``sink_en``, ``test_en``, ``drst``
     - in
     - sink enable, test switch and divider reset
   * - ``trim0`` to ``trim5``
     - in
     - trim code of the bank
   * - ``vco_en``, ``strobe``
     - in
     - ring enable and phase-latch strobe
   * - ``ring0`` to ``ring4``, ``ring_clk``, ``ph0`` to ``ph4``
     - out
     - ring phases, counting clock and latched phases
   * - ``eclipse_en``, ``eclipse``
     - in, out
     - over-range detector's enable (``psel``) and flag
   * - ``vdd``, ``vddpix``, ``vrst``, ``vss``
     - supply
     - 1.2 V core, 3.3 V pixel supply, 2.0 V pixel reset rail, ground

The conversion control is ``column_ctrl`` (``rtl/column_ctrl.sv``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``, ``rst_n``
     - in
     - 50 MHz row clock, active-low reset
   * - ``row_start``
     - in
     - starts a row
   * - ``ring_clk``, ``ph[4:0]``, ``eclipse``
     - in
     - ring clock, latched phases, over-range flag
   * - ``test_mode``, ``trim_load``, ``trim_in[5:0]``
     - in
     - test mode and trim write, which reaches the bank at the next ``row_start``
   * - ``psel``, ``prst``, ``drst``, ``strobe``, ``vco_en``, ``sink_en``, ``test_en``, ``trim[5:0]``
     - out
     - row sequence and trim code
   * - ``code[9:0]``, ``diff[13:0]``, ``valid``
     - out
     - code, signed difference of the window counts, result valid

Row timing
----------

A row is 150 cycles of ``clk``. Both windows are 60 cycles (1.2 us).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - ``row_start``, ``psel`` and ``drst`` rise, a written trim code reaches the bank
   * - 14
     - ``drst`` falls with the column settled at the signal level
   * - 15 to 75
     - signal window, strobes at both edges, over-range flag taken
   * - 76 to 83
     - ``prst`` high, pixel reset
   * - 89 to 149
     - reset window, strobes at both edges
   * - 150
     - ``psel`` falls, the code is valid

In test mode ``psel`` and ``prst`` stay low, the sink is off and ``vtest`` drives the column, lower level up to cycle 75 and higher level from cycle 76.

The replica bias settles for several microseconds after power-up, so rows started in that time are not valid. A row started 1.2 us after a 100 ns ramp of every supply failed (tt, a transient outside the project's benches whose netlist is not recorded). The time to the first valid row is not measured.

Performance
-----------

Every figure in this table comes from one whole CI run on a clean clone (commit 24645f3, 8 cores), from ``signoff run`` of ``signoff/pamvcocolumn.toml``, unless the row says otherwise. Misses are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Conversion gain after the trim (``gain_error``)
     - within 1% of 2.0 codes/mV
     - -0.06% (code 5)
     - -0.08% (code 58)
     - -0.25% (code 15)
     - ``trim``, extracted
   * - Mismatch samples after the trim (``gain_mismatch``), 20 samples
     - within 1%
     - -0.04% to +0.75%
     -
     -
     - ``trim``, extracted
   * - Ring span at the trimmed code (``vco_span``, ``vco_span_mismatch``)
     - at least 83 MHz
     - 83.04 MHz, samples 83.06 to 83.67
     - 83.39 MHz
     - 83.05 MHz
     - ``trim``, extracted
   * - Largest trim step (``trim_step``)
     - at most 1%
     - 0.84%
     - 0.79%
     - 0.91%
     - ``trim_step``, extracted
   * - Target inside the bank's reach (``trim_coverage``)
     - at least 0%
     - 3.95%
     - 2.48%
     - 12.00%
     - ``trim``, extracted
   * - Tuning-curve INL (``inl``, stretch 2 LSB)
     - 5 LSB
     - 1.06 LSB
     - 11.04 LSB
     - 11.84 LSB
     - ``agreement``, extracted
   * - Whole column against the model (``model_agreement``)
     - within 4 LSB
     - +1.10 LSB
     - -1.33 LSB
     - +3.42 LSB
     - ``agreement``, extracted, against the model
   * - Mid-scale code against 2.0 codes/mV (``convert``)
     - within 8 LSB
     - +1.25 LSB
     - +18.82 LSB
     - -18.36 LSB
     - ``agreement``, extracted
   * - Read noise at 85 C, estimate (``read_noise``, stretch 350 uV)
     - at most 500 uV rms
     - 386.8 uV
     - 409.9 uV
     - 365.1 uV
     - ``noise``, extracted, combined in the model
   * - Quantization, apart from the read noise
     -
     - 0.60 LSB rms
     - 0.46 LSB rms
     - 0.45 LSB rms
     - ``noise``, model
   * - Transistor power, both supplies, mid-scale row (``power_transistor``)
     - at most 160 uW
     - 104.7 uW
     -
     -
     - ``column``, extracted
   * - Logic power (``logic_power``)
     - at most 160 uW
     - 164.3 uW
     -
     -
     - ``flow``, routed and extracted, typical Liberty
   * - Column power, goal ``column_power_uw``
     - at most 160 uW
     - 268.9 uW
     -
     -
     - sum of the two rows above
   * - Highest ring frequency (``vco_fmax``), -20 C and 85 C
     - at most 500 MHz
     - 394.2 to 411.5 MHz
     - 257.1 to 285.4 MHz
     - 452.6 to 457.5 MHz
     - ``fmax``, extracted
   * - V-to-I loop phase margin (``vi_stability``)
     - at least 60 deg
     - 84.8 to 86.7 deg
     - 83.4 to 85.8 deg
     - 86.1 to 87.8 deg
     - ``vi_loop``, extracted
   * - Ring start-up from enable (``vco_startup``)
     - at most 200 ns
     - 90.9 ns
     - 90.6 ns
     - 96.8 ns
     - ``vco_start``, extracted
   * - Setup and hold slack at slow and fast, 5% derate (``setup_slack``, ``hold_slack``)
     - at least 0 ns
     - setup -0.133 ns (slow), 0.521 ns (fast); hold 0.170 ns (slow), 0.070 ns (fast)
     -
     -
     - ``flow``, routed and extracted
   * - Routing and antenna violations (``route_violations``)
     - 0
     - 0
     -
     -
     - ``flow``
   * - Logic bench and reset test (``logic_bench``, ``logic_reset``)
     - 0 failures, 0 unknown outputs
     - 0 of 557568 checks, 0 unknown outputs
     -
     -
     - ``logic``, RTL in Icarus
   * - Over-range flag at 200 and 2000 times full scale, none on a dark or full-scale pixel (``eclipse_*``)
     - flags 1, 1, 0, 0
     - 1, 1, 0, 0
     - 1, 1, 0, 0
     - 1, 1, 0, 0
     - ``eclipse``, schematic
   * - Detector threshold below the lowest legal level (``eclipse_margin``)
     - at least 100 mV
     - 285.3 mV
     - 276.4 mV
     - 301.3 mV
     - ``eclipse``, schematic
   * - Detector power (``eclipse_power``)
     - at most 3 uW
     - 0.52 uW
     -
     -
     - ``eclipse``, schematic
   * - Test-mode gain through ``vtest`` (``test_path_gain``)
     - 1.98 to 2.02 codes/mV
     - 1.995 codes/mV
     -
     -
     - ``column``, extracted

A whole-column row at 2000 times full scale, lit through the row, read 1023 at tt with a column difference of 70.9 mV (``make overrange``, extracted). The model at each corner's trim code (``make model``, ``doc/model.rst``) gives a largest DNL of 0.37, 0.38 and 0.47 LSB from a ramp's histogram and an INL of 1.5, 11.7 and 13.7 LSB at tt, ss_cold and ff_hot. The INL at ss_cold and ff_hot is the bow of the first ring's current-to-frequency curve, which a ring whose delay scales with its current is to remove.

Gain over temperature and process
---------------------------------

Before the trim the conversion gain at code 0 is 1.921, 1.391 and 1.760 codes/mV at tt, ss_cold and ff_hot, and at code 63 2.891, 2.050 and 2.763 codes/mV (bench ``trim``, extracted). The spread by its parts is in ``doc/gain_spread.rst``. A trim made at 27 C (tt, code 5) moves the gain by -1.99% at -20 C and +0.39% at 85 C at the same code (``make crossings``, bench ``gain``, extracted, ``doc/crossings.rst``), so the cold end needs its own trim. ``make trim``, the production trim through the test input, chose codes 5, 58 and 15 and measured 2.000, 1.997 and 2.000 codes/mV (``doc/production_trim.rst``).

Curves
------

.. figure:: tuning_curve.png

   Ring frequency against the column's step at each corner's own trim code and its distance from the best-fit line (bench ``agreement``, extracted, commit 24645f3). The first ring's current-to-frequency curve bows at ss_cold and ff_hot.

.. figure:: histogram.png

   Code histogram over a slow ramp of about 64 000 rows at each corner (model, ``make model``).

.. figure:: noise_spectrum.png

   Noise density at the column from ``.noise`` of pixel, sink, divider and V-to-I stage at 85 C (bench ``noise``, extracted, commit 24645f3).

.. figure:: trim_samples.png

   Trim codes and the gain error after the trim of the 20 fixed-seed mismatch samples at tt (bench ``trim``, extracted, commit 24645f3).

Layout
------

The divider (common centroid with a ring of dummies), the trim bank, the V-to-I stage and the VCO are drawn by Magic Tcl scripts under ``layout/``.

.. figure:: divider_layout.png

   Divider.

.. figure:: trim_bank_layout.png

   Trim bank.

.. figure:: vco_layout.png

   VCO, with the V-to-I stage and the ring.
