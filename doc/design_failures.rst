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
