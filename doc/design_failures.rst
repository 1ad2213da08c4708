Design failures
===============

Each failure met while building the column is kept here with its cause and its fix.

Column settling
---------------
With a 2/0.5 um source follower and a 1 um select device the column was still 3.06 mV from its final level 280 ns after a 0.6 V fall. The follower ran in moderate inversion with the select resistance in series, which left a tail time constant of about 28 ns. The follower was widened to 6 um (weak inversion at 8 uA) and the select device to 2 um, which brought the error to 0.2 to 0.4 mV at all three corners.

Column sink headroom
--------------------
The first sink mirror (1/2 um devices, a 2/0.5 um cascode and 100 kOhm of bias resistor) put its reference node at 1.16 V at ss_cold, above the 1.08 V core supply. A 75 kOhm resistor then left the bottom output device at 0.16 V, near triode, and halved the output resistance. The mirror devices became 2/1 um with 4/1 um cascodes and 113 kOhm, which holds the cascode node at 0.21 to 0.23 V and the reference node at 1.05 V at ss_cold.

Netlisting under another kit's environment
------------------------------------------
The machine sets ``PDK=sky130A``. The kit's xschemrc then stopped partway, so the project's rc never set ``top_is_subckt`` and the netlists had no ``.subckt`` line and missing symbols. The Makefile now overrides ``PDK`` to ``ihp-sg13g2`` and checks every netlist for its ``.subckt`` line.

Floating gate node before the first reset
-----------------------------------------
With ``drst`` low at the start of a transient, the operating point left ``vg`` wherever leakage put it, about 0 V. The first reset then dragged the column and showed reset errors of 2 to 3 mV that no row has. Benches of the divider start with ``drst`` high, and the column benches take the residue only when ``drst`` falls at the end of the row's first 14 cycles.

Operating point of the noise bench
----------------------------------
The bistable level shifters of the divider and trim bank stopped the operating point inside ``.noise`` (too many iterations) although a plain ``op`` converged. The noise bench gives them nodesets. The floating ``vg`` is held by 1 GOhm to ``vbias``, because 1 TOhm let the input device's gate leakage pull ``vg`` 26 mV low and moved the stage current by 8%. Its noise lies far below the CDS band. Under KLU the noise analysis stopped, so that bench uses ``option sparse``. After ``.noise`` the current plot is the integrated one, so the bench selects the spectral plot before building the density.

Counter capture boundary
------------------------
Choosing the falling-edge capture only for phases 0 to 3 passed every test row with delays up to 1 ns, but it tolerates a delay between ring clock and phase latch of only 0.4 of a ring cycle (1.14 ns at 350 MHz). The boundary is now phases 0 to 4, which tolerates up to half a cycle, and the testbench runs delays of 0.45 of a cycle, which catches both wrong boundaries.

Ring span after real loads
--------------------------
Wire estimates and the phase latch's load lowered the ring's gain from 35 to 27 MHz/uA, so the span fell to 64 MHz with 55 kOhm of degeneration. The degeneration was cut to 42 kOhm, which restored an 82.5 MHz span.

Loop gain of the V-to-I stage
-----------------------------
Breaking the loop at the feedback device's gate with a large inductor and capacitive injection took the gates of the feedback and output devices off the drive node. That showed a 1 GHz crossover and a negative phase margin that the circuit does not have. The ``vi_loop`` bench uses a series voltage probe and a current injection (two AC runs), which keeps the loading, and agrees within 6 degrees with a break loaded by dummy gates.

Ring start at mid-rail
----------------------
With the ring enabled from the first time point, the operating point can leave the ring at its mid-rail equilibrium, where it never starts. Every bench enables the ring with a real edge after the operating point.

Simulation time of one row
--------------------------
A row of the whole column took more than 13 minutes. ngspice cuts the truncation tolerance to 1 when XSPICE devices are present, and ``reltol=1e-4`` with gear integration tripled the time points again. The column benches run at ``reltol=1e-3``. The divider and VCO benches use trapezoidal integration with 50 ps steps, because gear integration at 100 ps lowered the ring frequency by 0.5% against a 10 ps reference while trapezoidal integration at 50 ps stayed within 0.02%.

Bench state across transients
-----------------------------
The trim search kept its gains in vectors made by ``let``, which belong to the plot that is current. After the next transient they could no longer be indexed. The search keeps its state in the constants plot (``setplot const``) and carries each result across as a variable.

Reference mirror of the replica bias
------------------------------------
The reference mirror in ``vco_bias`` had 0.29 V across its diode and 0.70 V across its copy, both 1/2 um. Drain-induced barrier lowering made the copy carry 21% more than the reference, which raised the reset-level current and the bias power. The mirror devices are now 1/16 um and the loop-bias devices 1/8 um, which leaves a 2% copy error.

Loop-bias noise in the V-to-I stage
-----------------------------------
The noise of the loop's bias device and of the ``vbp`` line reaches the output multiplied by 1 + 1/(gm1 R_s), about 2.6, because the input device runs at only 0.5 uA. With short devices the read noise came to 640 uV at 85 C. The loop bias and the ``vbp`` generator now use long devices with a low gm per current, and the feedback and output mirrors have four times the gate area, which brought the read noise to 381 uV at tt.

Long starvers in the ring
-------------------------
Starvers of 2/2 um or 4/1 um put so much capacitance on their drain nodes that its charge dumped onto the stage output when the switch opened. The ring then ran two to three times faster with an INL of 20 to 50 LSB. The starvers keep L = 1 um, and the mirror's area comes from parallel units.

Ring curvature balanced at one corner
-------------------------------------
The charge on the starvers' drain nodes bends the tuning curve upward, and switch-limited edges bend it downward. Sizing the switches and the first buffer at tt gave an INL of 1.5 LSB there, but 11 LSB at both ss_cold and ff_hot, where the balance moves the other way. The starved ring was replaced by a current-fed ring (see the notes below).

Soft reset of the pixel in the column bench
-------------------------------------------
The pixel resets softly, so the reset level depends on where the photodiode started. With a floating photodiode at the start of the bench, the column swing of a mid-scale row moved by 90 mV between integration settings, and with the photodiode held in reset from the first time point the row's own reset fell short and the swing shrank to 19 mV. The photodiode now starts at a fixed dark level and the shutter pulse lasts as long as the row's own reset, so both resets follow the same history.

Ring frequency against the integration settings
-----------------------------------------------
Gear integration at ``reltol=1e-3`` with 100 ps steps read the ring 0.5% slow against a 10 ps reference, and a whole-column row read 10 codes apart between gear at 100 ps and trapezoidal integration at 50 ps. The divider and VCO benches and the column benches use the same trapezoidal setting, so the block runs that predict a column's code and the column itself agree in method.

Step limit of the column rows
-----------------------------
A row of the whole column at a 50 ps step limit took about 11 minutes on a busy machine, which would have put the CI run near 50 minutes on 8 cores. The time goes into model evaluation (93 of 106 s of a 0.8 us piece at tt was matrix load, 16,500 time points at three iterations each, all set by the step limit), so neither KLU nor a looser truncation tolerance helps, and with no step limit the ring read 2.3% slow. The column rows then ran at a 100 ps limit, which halves the time points. The cost is a small, systematic slowing of the ring: in the same row at swing 0.475 and tt the code was 924 at 100 ps against 927 at 50 ps, and on the divider and VCO bench the gain at code 25 read 1.9763 codes/mV at 100 ps, 1.9820 at 50 ps and 1.9834 at 25 ps, an error that falls with the square of the step. The block benches keep 50 ps, because their gains feed the 1% rows, and the column's own trim rows run at the column's step, so the trim cancels the error in row ``convert``. The column rows are back at 50 ps (see the note below).

Run time of a row at 50 ps
--------------------------
A row at 50 ps still takes about three times the 4 minutes that the review asks for, because nearly all of its time is the evaluation of PSP models at a fixed number of time points. The figures below come from hand runs of the ``column`` deck at tt and swing 0.25 (schematic core with the extracted divider and bank), with ngspice's ``rusage all``, three runs sharing the machine, and the ring's frequency taken over 100 cycles from 700 ns (signal window) and from 2200 ns (reset window).

.. list-table::
   :header-rows: 1

   * - Step limit
     - Time points (rejected)
     - Iterations
     - Load / solve time
     - Analysis time
     - Code
     - Ring, signal / reset window
   * - 100 ps
     - 36,240 (186)
     - 157,711
     - 403 s / 7.8 s
     - 450 s
     - 512
     - 85.8930 / 127.2001 MHz
   * - 50 ps
     - 69,298 (2)
     - 242,224
     - 620 s / 12.2 s
     - 699 s
     - 513
     - 85.8959 / 127.2896 MHz
   * - 25 ps
     - 136,481
     - 429,962
     - 1072 s
     - 1211 s
     - 513
     - 85.8942 / 127.3066 MHz

Every step limit sets the time points (3.36 us over the limit, plus a few per clock edge), and the load takes about 2.6 ms per iteration. A profile of the 50 ps run (``perf``) put 61% of the samples in the PSP model's own code and 18% in the maths library that it calls, 0.4% in the kit's resistor model and 0.2% in the co-simulated logic (Icarus and the bridges). The matrix solve is under 2% of the time, and KLU ran a 0.6 us piece in 145 s against 138 s for the sparse solver. The deck holds 348 PSP devices: 247 in the column (105 in the phase latch, 60 in the ring, 48 in the trim bank) and 101 in the bench's drivers, row drivers and the second pixel. The OSDI models have no bypass, so a device whose terminals do not move costs as much as one that switches. The ring runs from row start to row end, as the logic holds ``vco_en`` across both windows, so the step limit is needed from 310 ns to the end of the row and leaving it out of the first 310 ns could save at most 9% of the time points. ngspice cannot change the step limit within one transient, and the co-simulated logic does not survive a second transient, so that was not tried.

The difference of the two window frequencies sets the code at about 12 codes per MHz (ten phases over a 1.2 us window). Against the 25 ps run it reads 0.22 codes low at 50 ps and 1.26 codes low at 100 ps, so the 100 ps rows missed the 0.5 LSB aim. The ngspice log shows ``Override trtol to 7``, so the option ``xtrtol`` in the deck does undo XSPICE's reduction to 1. With trtol at 1 and a 1 ns limit, the time step followed the truncation error alone: 50,159 points but 15,719 of them rejected, 246,986 iterations and 880 s, no faster than the 50 ps limit, with the code 0.17 codes low.

For a while the bench's 13 output inverters of the logic and its two OR gates of the row driver were behavioural sources, and the logic's clock came straight from its source, which removed 42 of the 348 PSP devices. In two 0.4 us pieces run side by side, the load per iteration fell from 2.72 to 2.24 ms, and two whole rows run side by side took 638 s against 744 s with the kit cells, about 14% less, with the code moved by 0.001 LSB at tt. The sources were dropped again, because a source with no output impedance is not what the logic's output cells give the divider's reset switch, the trim bank's level shifters, the phase latch's strobe and the row driver, and the change had been measured at tt only. The output inverters and the OR gates are kit cells again, and only the logic's clock, which no block reads, comes straight from its source.

With the 50 ps step and the behavioural sources, ``signoff sim`` bench ``column`` at tt read 513 (``convert_typical`` +3.25 LSB, ``power_transistor`` 103.65 uW) in 753 s of ngspice time, against +2.35 LSB and 103.9 uW at 100 ps in the last CI run. Bench ``column_trimmed`` at tt read gains of 2.0035 codes/mV at code 25, kept code 25 and read ``convert`` +0.26 LSB, against -1.65 LSB at 100 ps, in 24.0 minutes of wall time. Both runs shared the machine with two other ngspice runs.

Run time of the trim bench
--------------------------
In the whole CI run the ``trim`` bench took 219 core-minutes, 23 runs of 6.9 to 10.4 minutes, against about 3 minutes a run in the architecture's CPU table. A hand run of one of its transients at tt (0.69 us, 50 ps, idle machine) took 96 s: 13,832 time points, every one set by the step limit, 3.4 iterations a point, and 85 of the 94 s of analysis in matrix load, so the time is set by the number of transistors. The phase latch held 105 of the bench's 290 MOS devices. While ``strobe`` is low only its input stage (the input inverter, the input pair, the tail and the two precharge devices of each phase) reaches the ring, because the precharge holds the input pair's drains at ``vdd``. The block benches now load the ring with that stage alone, cut from the latch's netlist at build time, and drop the buffers on the latch's outputs. Both frequencies of the transient stayed within 1e-6 of the whole latch's, and the transient took 71 s. Without any latch load it took 57 s, but the gain moved by 0.11%. Saving only the measured nodes removed another 9%. The span is now taken in the trim's check transient after the gain's two levels, instead of in a fourth transient. A whole trim run at tt took 290 s against 412 s (``signoff sim`` bench ``trim``, schematic core with extracted divider and bank), with the same code and gain and a span of 83.10 MHz against 83.18 MHz. The ring's frequency still rises by about 0.05% over 50 ns of dwell, which is the recovery of the loop bias after the ring's enable (see "Loop bias after the ring's enable"), so the dwell was not shortened.

Column bench over its run-time limit
------------------------------------
In the first whole sign-off run, with every core busy, the column bench's two rows took more than the 30 minutes that a run may take by default, and row ``convert_typical`` got no value. The bench now has a 90-minute limit.

Co-simulation after an ngspice reset
------------------------------------
The column deck ran its test-mode row after ``alterparam`` and ``reset`` in the same ngspice process. The Icarus co-simulation does not start again after a reset (d_cosim reports 17/0 inputs and 24/0 outputs), so every logic output stayed low and the row never began. Each column deck now runs one transient, and bench ``column`` converts its test-mode row after the pixel row in the same transient, with a second ``row_start`` 150 cycles after the first and ``test_mode`` raised 100 ns before it.

Trim search past the last code
------------------------------
At ss_cold every code failed the target, and the search's test for two neighbouring codes (the lowest passing code, still at its start value of 64, against the highest failing code, 63) ran before its test for the last code. It chose code 64, which the bank does not have. The test for the last code now comes first, and a search that has not settled after ten runs prints an error that voids the run.

Ratio of the first drawn divider
--------------------------------
The first extraction of the divider gave alpha = 0.2880 to 0.2890 at every corner, 2% below the schematic's 0.2939. The edge units of the array coupled about 6.6 fF to a dummy ring that lay wholly on ``vss``, and the array added about 8 fF from ``vg`` to ``vss``. With every dummy on ``col`` the ratio went 1.35% high (0.2978). The dummies in the top and bottom rows are now tied to ``col`` and those at the sides to ``vss``, which gives 0.2934 (-0.18%) at tt.

Vias under the MIM
------------------
The first divider array wired its bottom plates through 205 Via4 cuts under the MIM, which Magic's rule MIM.i flags. The kit's KLayout deck has no such rule, so the sign-off DRC would not have caught it. The bottom plates are now wired on Metal5, with vias only outside the array.

Unit step of the drawn trim bank
--------------------------------
TopMetal1 must be at least 1.64 um wide over a 1.16 um MIM unit, and the unit's Metal5 plate must reach 0.6 um past the MIM. The overlap adds 0.16 to 0.25 fF to every unit, 7.5 to 11.6% of C_u, so the bank's largest step at a binary carry, taken against a C_in of 20 kit units, rose from 0.872% on the schematic to 0.97% on the extracted cell, above the 0.90% of the architecture's budget. Eight layouts were tried, with the worst step at ff_hot for each: the first cut (1.064%), gap wires centred (1.064%), TopMetal1 strips as wide as the plates (1.068%), an empty place at the foot of the mixed column (1.027%), bit 1 leaving on Metal4 (1.047%), the units of one bit on one shared Metal5 plate (0.992%), bits 0 and 1 swapped (1.032%), and 2.61 um between bits (0.986%, kept). The best layout reaches about 0.94%, because the parasitic is a fixed share of every unit. Against the extracted divider's C_in, which is about 5% above its kit value, the step is also about 0.94%. C_in now holds 22 units and C_g 52, which keeps alpha at code 24 within 0.7% of the 20 and 48 units before. The divider's array grew from 10 by 7 to 10 by 8 places, and its spare places moved to the middle of the lower half, because an odd place count leaves the centre dummy's top plate without a neighbour of its own kind. Against a C_in of 22 kit units, the extracted bank's largest step at a carry is 0.8825% at tt, 0.8712% at ss_cold and 0.8963% at ff_hot (``signoff run signoff/trim_bank.toml``), and the divider passes its own configuration. The bank's reach, the gain at code 63 over the gain at code 0, falls from about 1.56 to about 1.51.

Open gate of the divider bench
------------------------------
With the reset switch open, ``vg`` has no DC path, and ngspice fell back to its transient operating point. The divider's cell bench holds ``vg`` with 1 GOhm to its reset level, which moves alpha by less than 1e-6.

Dark level from the select step
-------------------------------
With the hard reset and the column held at the preceding row's reset level, a dark row at tt still read 226, a column swing of 108.7 mV (``make column``, schematic). The step is not the column's start level. While a pixel is not selected, the source node between its follower and its select device floats and charges through the follower's subthreshold current to within a few hundred millivolts of the photodiode. When ``sel`` rises, that node falls to the column level and pulls the photodiode down through the 6 um follower's gate-source and overlap capacitance, by 95 mV in the same deck (1.973 V before the edge, 1.878 V after). The shutter reset ran with ``sel`` low and never saw that step, while the row's own reset runs with the follower on, so the difference kept it. A narrower follower reduces the overlap share but slows the column's settling, which needed the 6 um device, and the step would have to shrink about fortyfold to fit 4 codes, so sizing was not tried.

The photodiode's charge is fixed once its reset ends, and the follower's gate charge depends only on its terminal voltages. The step therefore cancels when both resets of a pixel end in the same follower state, whatever the source node does in between. The row driver now selects the shutter row together with its reset, in the reset cycles of the row being read, and deselects it a cycle after the reset ends (cycle 85), so every pixel ends its shutter and its row reset with its follower on and one other reset pixel beside it on the column. The pixel bench was rebuilt in that timing and prints the dark column swing as row ``pixel_dark`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark swing
     - Photodiode step at ``sel``
     - Sink headroom
   * - tt
     - 0.01 mV
     - 83.9 mV
     - 108.6 mV
   * - ss_cold
     - 0.004 mV
     - 74.9 mV
     - 41.0 mV
   * - ff_hot
     - 0.01 mV
     - 95.5 mV
     - 182.3 mV

The same bench with the shutter's ``sel`` held low read 70.1 mV of dark swing at tt, with a step of 101.2 mV. Lag stays at 0 mV at all three corners and the follower's gain at 0.834 to 0.838. The two followers share the sink's 8 uA until the shutter row is deselected, which leaves the photodiode about 15 mV lower than a reset alone and cost 13.6 mV of sink headroom at tt and 12.6 mV at ss_cold.

In the column deck the first shutter in this timing (``rst`` from 20 to 180 ns, ``sel`` until 200 ns) read 22 at tt, a swing of 6.2 mV. The logic's outputs start high, so the sink is off at the operating point and the column started at 1.66 V. It slewed down at 8 uA until about 195 ns, and the shutter's reset ended with both followers cut off and the column at 1.155 V instead of 1.134 V. A shutter moved to 110 to 270 ns read 11 (swing -0.04 mV) but overlapped the exposure. The deck now starts the column 1.05 V below ``vrst`` with an initial condition, the followers pull it up to their level within 40 ns, and the shutter runs from 10 to 170 ns with ``sel`` until 190 ns. A dark row reads 10 at tt, ss_cold and ff_hot (swing -0.06, -0.05 and +0.08 mV), ``signoff sim`` bench ``column`` at swing 0, schematic. The 2 codes left at zero swing come from the conversion, not from the pixel. The deck's photocurrent had been scaled so that a mid-scale row gave 0.25 V of column swing with the step included, and without the step a row at 0.475 gave only 338.2 mV. The photocurrent now delivers 17.3 fC per volt of column swing, and the rows at 0.25 and 0.475 read 511 (250.8 mV) and 959 (473.9 mV) at tt, with no clipping. At 0.475 the column swings 473.5 mV at ss_cold, down to 0.517 V, and 473.5 mV at ff_hot. These rows read 717 and 832 at the nominal trim code, because the untrimmed gain at those corners lies below that at tt.

The cancellation assumes that the pixels sharing a reset match. In the pixel bench at tt, a threshold shift of +10 mV or -10 mV on the other pixel's follower (a source in series with its gate) during the shutter alone moved the dark swing by -1.43 mV or +1.48 mV, about 0.15 mV of column per mV of threshold difference between the two rows that share a pixel's resets. That offset is fixed for a pair of rows at a given exposure, so it appears as row-wise fixed pattern. The pixel bench has a separate pixel for each of the two rows, and over 20 mismatch samples at tt the dark swing spans -1.5 to +1.21 mV (sigma 0.74 mV, about 1.5 codes), inside the 2 mV of ``pixel_dark`` in every sample but not at three sigma. Resetting each shutter row alone in cycles where the read row is deselected would remove it, but needs a change to the row timing of the conversion control and was not tried.

Photodiode history in the column deck
-------------------------------------
The first column deck with a hard reset started the photodiode 0.6 V low to stand for a full-scale previous frame, and read a dark row 56 codes apart from one that started at the reset level. The difference came from the follower's floating source node, which the operating point set from the low photodiode and which the 160 ns shutter could not recharge, while in a sensor the previous frame's own row reset and the frame time set that node whatever the frame held. The column deck no longer takes a history; lag is the pixel bench's row ``pixel_lag``, which runs the pixel's shutter, from a photodiode 0.5 V low, before its row.

EXTBlock of the drawn degeneration resistor
-------------------------------------------
Magic writes an rppd without its EXTBlock (111/0), so the first extraction of the V-to-I stage found no resistor and LVS failed. Magic has no layer that it writes as EXTBlock, so the script writes a small GDS with one EXTBlock rectangle, 0.18 um beyond the resistor's poly, and reads it into the cell after ``gds readonly true``. Magic copies such a cell unchanged into its GDS.

Wire loads of the drawn ring
----------------------------
The first drawn ring took the kit generator's devices, each in its own guard ring, one row a stage over a channel of Metal3 tracks, with Metal4 buses between the rows. Every ring node (``node0`` to ``node4``) then carried 19.0 to 19.4 fF of extracted wiring against the schematic's 1 fF estimate. The load came from the perimeter of each node's channel tracks (about 65 um of Metal3) and drops (about 40 um of Metal2), which routing every row through its own channel needs whatever the order of the rows, so two rearrangements of the rows gave 18.7 to 40.8 fF. In ``signoff run signoff/vco.toml`` (bench ``vco_cell``, extracted) the span for a 0.19 V step was 26.6 MHz at tt, 20.9 MHz at ss_cold and 28.7 MHz at ff_hot.

The ring is now packed. The five stages stand side by side in one row pair, the pmos row in one n-well, with one tap strip a supply for the whole ring and no guard ring a device. The slices hold the stages in the order 0, 4, 1, 3, 2, so that no ring node runs further than two slices (6.7 um each). Each gate pair is one straight poly strip across the channel between the rows, the output and clock devices of a stage share their supply contact, and each ring node leaves its drains on Metal1 to its own buffer and on one Metal3 track to the next stage's gate. Shared diffusion between starver and switch was not tried, because where the two widths differ the narrower switch's poly end would lie 0.04 um from the starver's diffusion. They keep a contact each, joined on Metal1.

The first packed layout ran the nodes on Metal2 tracks 0.4 um apart and gave 2.9 to 4.5 fF a node, 0.7 um apart 2.7 to 3.8 fF, and on Metal3 2.7 to 3.6 fF. About a third of the load of a node that runs two slices was then coupling to the other node in the same slices, so the two nodes that pass a slice now lie on tracks at least 1.2 um apart. Nodes 2 and 4 reach the next stage within one slice and carry less. Capacitance to all nets in the extracted netlist of ``signoff run signoff/vco.toml``:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
   * - ``node0``
     - 3.26 fF
   * - ``node1``
     - 3.36 fF
   * - ``node2``
     - 2.68 fF
   * - ``node3``
     - 3.37 fF
   * - ``node4``
     - 2.60 fF
   * - ``pside0`` to ``pside4``
     - 0.60 to 0.66 fF
   * - ``nside0`` to ``nside4``
     - 0.32 to 0.36 fF
   * - ``buffer0`` to ``buffer4``
     - 1.62 to 1.63 fF

The devices on a ring node (the next stage's gates, the buffer's gates and the three drains) load it with 5.9 to 6.4 fF at tt between 0.1 and 1.1 V, from a small-signal run at 100 MHz (plain ngspice, schematic sizes), so the layout adds 40 to 57% to the devices' own load where the schematic's estimate added 16 to 17%. The span of the packed ring, extracted, against the netlist that ``signoff/vco.toml`` compares, which holds no wire estimate (``signoff sim signoff/vco.toml vco_cell --schematic``; ff_hot was not run again here):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted span
     - Extracted reset-level frequency
     - Schematic span
     - Schematic reset-level frequency
   * - tt
     - 99.9 MHz
     - 104.4 MHz
     - 125.2 MHz
     - 122.2 MHz
   * - ss_cold
     - 74.9 MHz
     - 53.4 MHz
     - 94.1 MHz
     - 65.7 MHz
   * - ff_hot
     - 104.2 MHz
     - 141.1 MHz
     - 122.8 MHz
     -

Row ``ring_span`` is met at tt and ff_hot but missed at ss_cold by 8.1 MHz. Shorter tracks alone will not bring the nodes near the 1 fF estimate, because the part of a node's load that does not grow with its track (drain metal, gate strip, contacts and local wiring) comes to about 1.9 fF, judged from the nodes that run one slice and two. The span at ss_cold needs sizes or degeneration chosen with the layout's node load in the schematic. The VCO was first kept out of the column, on an estimate from the 6 fF of device load that about 3 fF of wiring on each ring node would cut the ring's frequency per current by roughly a fifth. Run in the column's configuration, the drawn VCO cost far less. On bench ``ring`` at tt the stage's frequency per current read 22.34 MHz/uA extracted against 23.16 MHz/uA on the schematic (-3.5%), and the reset-level frequency 85.2 MHz against 85.7 MHz, while the ring's INL rose from 1.23 to 2.02 LSB. The ``trim`` bench at tt then chose code 29 instead of 24, with a gain error of +0.04% and 20.5% of coverage, and ``column`` at tt read 495 at the nominal code, a ``convert_typical`` of -14.7 LSB against +3.3 LSB (``signoff sim`` at tt, schematic core with the extracted divider, bank and VCO). The column and its benches now run the drawn VCO, and the ring's bias is to be chosen again with its load.

First ring against the supply and the corners
---------------------------------------------
The first ring (five stages starved from ``vdd``, starvers L = 1 um, switches 0.13 um) was run on bench ``ring`` at both supply ends (schematic). Its frequency follows ``vdd``: the code moves by -0.80 LSB/mV at tt and 1.08 V, -1.20 LSB/mV at ff_hot and 1.08 V, and +0.37 LSB/mV at ss_cold and 1.08 V, where the edges are limited by the switches and not by the starvers. The I-to-f INL was 5.6 LSB at tt and 1.08 V, 8.2 LSB at tt and 1.32 V, 7.1 LSB at ss_cold and 1.08 V and 13.1 LSB at ff_hot and 1.32 V, and the reset-level frequency 73 to 94 MHz, below the 100 MHz floor. On the ``trim`` bench at ss_cold the gain at code 63 reached only 1.883 codes/mV (-5.8%). The ring was replaced by a current-fed ring.

Current-fed ring with a level shifter on the ring nodes
-------------------------------------------------------
The stage current was fed straight into the ring's rail (inverters 1/0.5 um between that node and ``vss``, 200 fF on the rail), and a cross-coupled level shifter on each ring node and its buffer restored ``vdd`` levels. On the ``ring`` bench at tt (hand run, 100 ps steps) the INL was 5.2 LSB, the code moved by +1.2 LSB/mV and the VCO took 100 uW. The shifter's drains swing the whole supply and kick the ring nodes through the gate-drain capacitance of its input devices, which bends the curve and couples ``vdd`` in. The shifter's inputs now come from two buffers on the fed rail, so no ``vdd`` edge reaches a ring node: on a deck of the ring alone fed by an ideal current of 8 to 17 uA, the INL over that whole span fell to 2.6 LSB at tt and the supply term to 0.06 LSB/mV.

Level shifter from a low ring rail
----------------------------------
The fed rail settles where the ring draws the stage current, 0.58 V at tt, 0.67 V at ss_cold and only 0.48 V at ff_hot (8 uA, ring-alone deck). With 1 um shifter inputs and 0.3/1 um loads, the nmos barely overpowered the pmos at ff_hot, and the outputs sat at intermediate levels: 214 uW from ``vdd`` at ff_hot and 1.32 V. Weaker loads (0.22/2 um) or inputs of 0.5 um failed to toggle above about 190 MHz, and stronger loads (0.5/0.5 um with 2 um inputs) gave 31 LSB of INL and 122 uW. Longer ring devices (L = 0.2 and 0.3 um) did not lift the rail at ff_hot (0.45 to 0.55 V). The kept shifter has 2 um inputs and 0.22/1.5 um loads, followed by a small inverter and a second one before the outputs, which took ff_hot at 1.32 V to 70 uW from ``vdd`` and a full-span INL of 2.9, 1.7 and 6.6 LSB at tt, ss_cold and ff_hot on the ring-alone deck. Smaller rail buffers (0.8/0.4 um) raised the INL at ss_cold to 7.8 LSB, 3 fF more per node left ff_hot at 6.2 LSB, and smaller outputs saved no power and raised tt to 5.0 LSB.

Operating point with a fed rail
-------------------------------
A fixed 1.5 uA into the rail lifts the reset-level frequency without changing the gain. Fed while the ring was disabled, it drove the rail against the held first stage, and bench ``ring`` at ss_cold found no operating point (gmin and source stepping failed). The offset current now passes a switch that opens with ``en``.

Current-fed ring over corners and supply
----------------------------------------
On bench ``ring`` (schematic, R_s at 0.5/74 um) the current-fed ring held the supply term to 0.02 to 0.18 LSB/mV at every corner and supply end, against up to 1.2 LSB/mV for the first ring. Its I-to-f INL is still above the 1.5 LSB budget at most points: 3.5 LSB at tt and 1.08 V, 1.5 at tt and 1.32 V, 1.1 at ss_cold and 1.08 V, 2.5 at ss_cold and 1.32 V, 4.4 at ff_hot and 1.08 V and 3.5 at ff_hot and 1.32 V. The curve is compressive where the rail is low, because the rail voltage rises with the current and each cycle then takes more charge. The reset-level frequency was 96.8 MHz at ss_cold and 1.08 V, below the 100 MHz floor, and 148 MHz at ff_hot, so the offset current went from 1.5 to 1.7 uA and the gain was scaled up by 3.7% with R_s. The untrimmed gain at code 0 spans 1.2706 to 1.8920 codes/mV between ss_cold and ff_hot (bench ``trim``), a ratio of 1.489 against a bank reach of 1.532 to 1.548, so 3% of coverage at both ends is out of reach and mismatch has no room (document "Untrimmed gain spread"). After the cut to 36.4 kOhm with the nominal code at 30, the tuning-curve INL at the corner's own trim code is 3.18 LSB at tt, 0.77 LSB at ss_cold and 6.31 LSB at ff_hot (bench ``tuning``), against 2.11, 11.1 and 11.5 LSB for the first ring. The VCO takes 57.5 uW at tt, 39.0 uW at ss_cold and 95.5 uW at ff_hot once running (bench ``vco_start``), against 41 uW at tt for the first ring, which is beyond the 5 uW allowance of the power budget. With the step of a saturated pixel at code 63, ``ring_clk`` stopped at 85 C at tt and ss_cold (bench ``fmax``), while ff_hot read 497.7 MHz. These items are open.

Ring kept in the column
-----------------------
The current-fed ring was not taken into the column. In a hand run of the ``fmax`` deck at tt and 85 C with its outputs printed every 20 ns, the fed rail kept oscillating around 0.70 V after the step of a saturated pixel, while ``ring_clk`` and ``ring0`` sat at ``vdd``: the level shifters stopped following the ring. The counters then stop in the reset window, so a saturated pixel would read far below full scale. Together with its 15 uW of extra power and bench run times about twice those of the first ring (``trim`` 486 to 522 s against 269 to 357 s for the first ring, both on the same shared machine), this outweighed its gains in supply rejection and in reach at ss_cold. The column keeps the first ring with the 1:4 replica, and the current-fed ring's figures stand above as attempts. The items of the ring over corners stay open in ``signoff/pending`` with the first ring's figures.

Trim check at ff_hot
--------------------
The ``trim`` bench at ff_hot (schematic core with the extracted divider and bank, run in ``make crossings``) predicted code 42 from the gains at codes 0 and 63, and its check at code 42 read -0.49% against the aim of +0.15%, so the span at that code was 82.75 MHz against 83 MHz. The prediction takes the gain as linear in the code, while the first ring's tuning curve bends by about 11 LSB at ff_hot, so the gain between the codes 0 and 63 is not a straight line. The row ``vco_span`` stays open with the ring's bow.

Gain of a trim made at 27 C
---------------------------
A trim made at tt and 27 C (code 24) gave 1.9705 codes/mV at -20 C, 1.73% below its gain at 27 C, and 0.31% below at 85 C (``make crossings``, bench ``gain``, schematic). The gain peaks near 27 C, and the cold end lies beyond the 1% of ``gain_error``. The parts that move it with temperature (the rppd of the degeneration, the loop gain and the ring's frequency per current) were not separated at these temperatures, and the drift is open in ``signoff/pending``.

Bias chosen on the schematic's wire estimates
---------------------------------------------
With the ring nodes' extracted wiring (2.6 to 3.4 fF), ``vbpr`` (9.6 fF) and ``iout`` (53.4 fF) put into the schematic as plain capacitors, the old bias ran the ring below about 67 MHz at the reset level at tt (bench ``ring``, schematic). A bias chosen on that schematic (output mirror 3:1, R_s at 0.5/68 um, replica of 38 units) met the reset-level floor at every corner (121.9, 101.7 and 109.4 MHz) and trimmed every corner inside the bank (codes 8, 62 and 1 at tt, ss_cold and ff_hot, bench ``trim``, schematic VCO). The same bias on the extracted VCO read 2.4921, 1.7066 and 2.6923 codes/mV at code 0 (``signoff sim`` bench ``trim``, divider, bank and VCO extracted, C_in of 22 units), so tt and ff_hot lay 25% and 35% above the target at code 0 and the gain spread between ff_hot and ss_cold, 1.578, exceeded the bank's reach of about 1.5. The tuning-curve INL at tt rose to 11.1 LSB (bench ``tuning``). The extracted ring is much faster than the schematic with the lumped estimates, because much of each node's extracted wiring is coupling to nets that move with the node rather than to ground: with the old bias, the extracted VCO's frequency per current at tt was only 3.5% below the schematic with the 1 fF estimate. A higher reset-level current also moves ss_cold and ff_hot further up their curves, which compress at ss_cold and expand at ff_hot, so the spread grows with the current. That bias was not taken, and the schematic keeps its 1 fF estimates on the ring nodes, which come closer to the extracted ring's behaviour than the lumped extracted values. The stage keeps its 2:1 mirror and 32-unit replica, and the gain comes from R_s alone (note "Degeneration for the trim bank's reach").

Degeneration for the trim bank's reach
--------------------------------------
With the VCO extracted, the old bias and C_in at 22 units, ss_cold stayed at code 63 with -12.5% while tt trimmed to code 29 (bench ``trim``). The gain at code 63 at ss_cold was 1.077 times the gain at code 0 at tt, so a common factor of 1.178 to 1.196 on the untrimmed gain puts both ends inside the bank with 3% to spare (document "Untrimmed gain spread"). R_s went from 0.5/74 um to 0.5/62 um, in the stage and in the replica's four resistors, so the reset level still follows the replica and the reset-level current stays where it was. On ``signoff sim`` bench ``trim`` (divider, bank and VCO extracted) the corners chose codes 5, 59 and 15 at tt, ss_cold and ff_hot, with gain errors of +0.23%, +0.45% and +0.25%, coverage of 3.67%, 2.48% and 11.52% and spans of 83.08, 83.69 and 83.26 MHz. The gain at code 0 was 1.9266, 1.3925 and 1.7697 codes/mV. Bench ``ring`` at tt read 86.9 MHz at the reset level, 0.626 MHz/mV and a ring INL of 1.61 LSB, and ``fmax`` at ff_hot 454.3 and 459.0 MHz. The nominal code of the logic, the production trim and the benches moved from 25 to 5, the code that tt chooses. ss_cold keeps less than 3% of coverage, and the reset-level frequency stays below 100 MHz at every corner, because a higher current widens the spread (note "Bias chosen on the schematic's wire estimates").

Production trim from the drawn unit ratio
-----------------------------------------
The production trim measured the gain at one code and predicted every other code as proportional to C_in/C_u + k, with the ratio read from the drawn sizes (126.2). Extraction adds 12.7 fF between ``col`` and ``vg`` and 7 to 10% to every bank plate, and the slope between 21% and 79% grows with the gate swing on a bent curve, so the ratio that the measured gains follow is 123 at tt, 133 at ss_cold and 111 to 113 at ff_hot. The trim then picked code 56 at ss_cold and 17 at ff_hot, about -1.1% and +1.2 to +1.8%, and never measured the code that it picked. Every trim now measures the gain at two codes, interpolates between the measured gains, measures the chosen code again and steps one code when that check misses. The unit ratio is no longer read from the netlist.

Span short of 83 MHz at a trimmed gain
--------------------------------------
The trim aimed at 1.0015 times the target gain, so half of the mismatch samples landed between -0.06% and +0.14% and spanned 82.83 to 82.99 MHz, because the span over the whole swing lies 0.54% below the 21%/79% chord at tt (0.07% at ss_cold, 0.35% at ff_hot). The trim now takes the span's end deficit d from its first code and aims at d - 0.4% + s/2, the middle of the codes whose span reaches 83 MHz and whose gain stays within 1%. On bench ``trim`` at tt (``signoff sim``, divider, bank and VCO extracted) the 20 samples trim to +0.18 to +0.94% and span 83.04 to 83.62 MHz, and the nominal part to +0.23% and 83.08 MHz.

Test rows at the top of the bank
--------------------------------
With the production trim measuring codes 0 and 63, the 79% test row at code 63 read 1023 at tt, because the gain there (2.89 codes/mV) takes 0.394 V to 1147 codes. The production trim's second code is 31, which stays below 2.5 codes/mV for any part whose code 0 lies below the target, and the search interpolates between codes 0 and 31 and checks the code that it chooses, up to 63.

Bench drivers as stand-ins
--------------------------
The row drivers, shutter gates and the logic's output and input buffers were 94 of the 349 MOS devices of a column row. They are now bridges with the kit cells' output resistance in both states, their own output capacitance, and edges and delays matched into each block, and the input buffers are a 3.75 fF load with 43 ps more delay in the logic's input bridge (``benches/drivers.sp`` measures the kit cells). At tt the pixel row still reads 511, ``convert_typical`` moved from +1.32 to +1.25 LSB and ``power_transistor`` from 104.43 to 104.42 uW, and a row took 286 s against 394 s with both runs side by side (``signoff sim`` bench ``column``, divider, bank and VCO extracted). The stand-ins are measured at tt only. In the divider-and-VCO fixture the static trim bits and the idle strobe come from DC sources through an inverter's output resistance and capacitance, and ``ring_clk`` carries the input buffer's 3.75 fF, which removed 9 of its kit inverters. Bench ``trim`` then read +0.204% against +0.233% at tt, -0.082% against -0.073% at ss_cold and +0.269% against +0.249% at ff_hot, with the same codes (``signoff sim``, extracted core).

Stand-in edges from a linear ramp
---------------------------------
The first ramps of the stand-ins' bridges assumed a 10-90% time of 0.8 of the ramp, added in quadrature to the RC of the series resistance, and the falling edges came out faster than the kit cells' (198.7 against 207.2 ps on ``sel``). Each ramp is now scaled by the measured ratio until it matches, and every edge lies within 0.4 ps and every delay within 2.0 ps of the kit cell into the same block (drivers bench, tt).

Operating point of the drivers bench
------------------------------------
The drivers bench holds two copies of the column, one behind the kit cells and one behind their stand-ins. Its operating point failed in gmin and source stepping, and ngspice's transient fallback converged in some runs and stopped with "timestep too small" in others, so the small-signal figures came out as nan. The nodes that only capacitors and off switches hold (``vg``, ``pd``, the column) leave the matrix singular. The bench runs with ``rshunt=1e12``, which leaks 1 pA at 1 V.

Printed figures cut in a hand run
---------------------------------
A hand run of ngspice with stdout and stderr in one file printed a figure followed by a note on the same line, because the notes go out unbuffered and the figures in blocks. Hand runs go through ``stdbuf -oL``, as the sign-off's runs do.

Logic power over its allowance
------------------------------
The 26 control flip-flops took every edge on which any of them changed, the 46 result flip-flops every strobe cycle, and the row counter every cycle, which came to 60.3 uW of clock energy against the logic's 45 uW (typical Liberty). Every register group now sits behind its own clock gate under a clock that runs only at the edges where some register changes, and only the row counter's three low bits take every row clock, which brings the clock energy to 44.5 uW with ``ring_clk`` at 150 MHz.

Gated clock missing from the count
----------------------------------
``make stat`` printed no gate on ``event_clock``, because Yosys kept the alias ``control_gate.clock`` for that net. The script selects clocks by net, with ``%a``.

Testbench hooks against back-to-back rows
-----------------------------------------
The testbench's single-slot hooks for a trim write and a test-mode change were cleared by the previous hook's cleanup before the next row began. They are now queues of row and cycle.

Loop bias after the ring's enable
---------------------------------
On the divider-and-VCO bench the first levels read slow: 0.41% at 0.106 V and 0.19% at 0.394 V at tt against the same levels late in a 5 us transient. ``vbp`` falls by 2.3 to 2.7 mV when the ring is enabled and recovers with a time constant of about 0.6 us at every corner, while ``vg`` stays within 0.01 mV. The ring carries the tail as an offset common to every level, about -0.7 MHz at the enable at tt, so a gain taken from two levels 270 ns apart reads 0.30%, 0.23% and 0.17% above the settled curve at tt, ss_cold and ff_hot. A hold of 2.25 us at the reset level after the enable, with ``drst`` released at 100 ns, brought gain and span within 0.025% of the settled curve at tt and ss_cold, but it triples every transient. Releasing ``drst`` at the end of such a hold moved the gain by a further 0.22% at ss_cold, because ``vg`` then freezes at the settled ``vbias`` instead of the kicked one. In the first row after the enable the same tail falls on the signal window more than on the reset window. The fix belongs in the bias (a stiffer or buffered ``vbp``) and is open.

The kick comes from the loop bias device of the V-to-I stage: with ``vbp`` of the stage fed from an ideal copy of ``vbp`` the tail was gone (hand run at tt, schematic bias). While the ring is off, ``en`` pulls the loop's ``drive`` node to vdd, and the bias device, 1/8 um, sits in triode; at the enable it enters saturation and its gate charge changes by about a third of its channel charge, some 5 fC on the 2 pF of ``vbp`` (most of it the replica's 32/8 um gate). Only the first row after ``vco_en`` rises takes the kick, which adds an offset to that row and no gain. In rows read back to back the conversion control holds ``vco_en`` high, and every later row lacks the offset. The divider-and-VCO bench now starts the ring as if it had been enabled long before: at the operating point ``en`` is high and the core stalls at mid-rail, and a 1 ns low pulse on ``en`` resets its first node and starts it. ``vbp`` then stays within 0.03 mV and the ring's frequency is flat within 0.02e-4 from 300 ns to 1 us at tt. The block benches read the settled curve: d is 0.30%, -0.15% and 0.09% at tt, ss_cold and ff_hot (bench ``trim``, signoff sim at three corners, extracted core), and the tuning-curve INL at tt fell from 2.08 to 1.07 LSB (bench ``agreement`` at tt). The first row of a run still carries the kick, as an offset, and every later row reads about that much lower than the first (1.91, 1.30 and 1.83 codes at tt, ss_cold and ff_hot, hand runs on the extracted core, design failure "Dark rows above the model's pedestal").

Crossing misplaced by meas
--------------------------
In bench ``trim_step`` at tt and code 15, ``meas ... when v(ring_clk)=v(half) rise=1 td=520n`` returned 519.964 ns for an edge that crosses vdd/2 at 520.027 ns in the same waveform. The gain at code 15 read 0.29% low, and the step from 15 to 16 read 0.966%, the figure of ``trim_step`` at tt in the last whole run. From the waveform that step is 0.66%. A window whose first edge falls within a time step of its opening can be hit, roughly one window in 150 to 250 at these frequencies. ``trim_step``, ``fmax`` and the trim's session count from the second rising edge after the window opens. Bench ``ring`` still counts from the first.

Settling after a fall to the reset level
----------------------------------------
The span's level at 0 follows a fall of 0.394 V. With ``vbp`` settled, the ring read 33e-4 high 100 ns after that fall at tt and 122e-4 at ff_hot, against under 2e-4 after a rise at tt and ss_cold. A settle of 100 ns left the span 0.021% low at tt and 0.12% low at ff_hot. The fixture now settles for 120 ns and counts eight cycles in 150 ns, the same slot of 270 ns, which leaves 0.03% at ff_hot. With eight cycles and a 100 ns settle a rising level is within 0.015% at every corner, six cycles scatter by up to 0.02%, and no shorter slot holds 0.02% while the loop bias still recovers.

Shorter slots once the loop bias is settled
-------------------------------------------
With the ring started as above, a rising level of 0.106 V settles within 0.6e-4 of the ring's frequency 80 ns after its step and a level that stays needs no settle at all (hand runs at tt with slots of 500 ns). The trim's session therefore drives its levels in rising order (0, 0.106, 0.394 and 0.5 V), settles 85 ns after each step and sizes each window to 10.5 periods of a lower bound of the ring's frequency: a floor of 67 MHz + 110 MHz/V before anything is measured, then 0.97 times the frequency measured at a lower code, since every code runs the same ring at the reset level and a higher code has the higher gain. Against slots with a 250 ns settle and 16 cycles the gain differs by 0.002%, 0.005% and 0.001% and the span by at most 0.008% at tt, ss_cold and ff_hot (hand runs on the corners' extracted netlists). A trim search took 109 to 114 s instead of 178 s (signoff sim of bench ``trim``), and the agreement run's trim search with its staircase 193 s instead of about 390 s, because the staircase now runs in the transient of each code that the search checks.

End deficit of the span
-----------------------
With ``vbp`` settled, a staircase of 21 levels gives an end deficit against the 21%/79% chord of 0.29% at tt, -0.16% at ss_cold and +0.11% at ff_hot, carried by the tuning curve's cubic term (0.28, -0.13 and 0.12 points), and a cubic fit leaves at most 0.07 LSB. The bench's 0.53% at tt adds 0.21 points from ``vbp`` and 0.03 from the fall to the reset level. A 25 ps step changed it by -0.003 points. The trim therefore takes d as the bench measures it, and a d near zero at every corner needs a straighter curve at its ends and a settled bias.

Run time of trim_step
---------------------
Bench ``trim_step`` measured eleven codes, 451 s at tt. Apart from the misplaced crossing, the largest step lay at the first carry or at code 0 at every corner, as on the extracted bank, and every later carry was at least 0.07 points lower. The bench now measures codes 0, 1 and 2 and read 0.831% at tt in 118 s.


Dark rows above the model's pedestal
------------------------------------
With the model fitted to the staircase of the divider-and-VCO bench, whose ring no longer takes the enable's kick, the whole column read 3.0, 0.1 and 3.0 codes above the model's dark level at tt, ss_cold and ff_hot, and the near-full-scale row at ff_hot missed the model by 5.26 LSB against a limit of 4 (bench ``agreement``, whole CI run of commit 9b19c06, extracted core). In a one-row transient the ring is enabled from reset at cycle 0, and the recovery of ``vbp`` after the kick leaves the signal window slower than the reset window. The model now takes this offset from a block run: the divider-and-VCO bench with the ring enabled from reset as a row enables it, the column at its reset level, and the ring's cycles counted in the two windows. It gave 1.91, 1.30 and 1.83 codes at tt, ss_cold and ff_hot (hand runs on the extracted core), which leaves about 1.1 codes of the dark level at tt and ff_hot and -1.2 at ss_cold unexplained. The offset costs each agreement run one transient of 3 us.

Planted faults that the read noise does not catch
-------------------------------------------------
Three slips in schematic cells were tried as the planted fault that moves a figure of the model, each on a patched copy with bench ``noise`` at the three corners at 85 C. The vbp generator's mirror at 1/0.13 um instead of 1/16 um raised ``read_noise`` to 468.9 uV at ss_cold, the pixel follower at 0.6 um instead of 6 um to 421.4 uV, and the column sink's gate filter resistor at 2.2 um instead of 220 um to 409.3 uV, all under the 500 uV of the row. The mirror at 1/1 um gave 443.0 uV. With the whole vbp generator at minimum length the ring ran too slowly for the bench's windows and the bench failed, which catches nothing in a figure. The front end's noise comes mostly from the drawn V-to-I stage, so the fault belongs in that cell, in its schematic and its layout script together.

Eclipse flag glitch at the enable
---------------------------------
The first detector switched its two long bias devices off by their gates. The enable's edge coupled through those gates, pulled ``detect`` to -0.2 V and raised ``flag`` for about 60 ns in cycles 0 to 3 at ff_hot. The switch now sits in their sources, so the edge never reaches the long gates, and ``flag`` stays within 0.13 mV of ground over a dark row (bench ``eclipse``, schematic, hand runs).

Ring counter late at 500 MHz
----------------------------
Through the stock flow the upper ring count, clocked through the prescaler's carry, reaches the falling-edge capture 0.133 ns after its half cycle at the slow corner with 5% derate, when ``ring_clk`` is timed at the 500 MHz that row ``vco_fmax`` allows (bench ``flow``, routed and extracted, whole CI run of 24645f3). The counter's RTL was sized for 350 MHz. The logic's power came to 164.3 uW, most of it in the clock tree's buffers on the ring side. Neither is fixed: the capture of the upper count and the ring side's clock tree need a rework, and both rows stay in ``signoff/pending``.
