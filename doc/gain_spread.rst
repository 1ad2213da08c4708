Untrimmed gain spread
=====================

Before trim, the conversion gain is the product of three parts: the divider's ratio at code 0, the transconductance of the V-to-I stage, and the ring's frequency per unit of stage current. The transconductance is the follower loop's gain from ``vg`` to the degeneration node (``vi_gain``, about 0.86) divided by the degeneration resistor R_s, an rppd. The stage current is mirrored 2:1 into the ring's rail, and the current-fed ring turns it into frequency without reference to ``vdd``. The trim bank raises the divider's ratio in equal steps, so every corner's untrimmed gain has to lie inside the bank's reach, with 3% of coverage to spare at both ends.

All figures below are schematic. Runs of bench ``ring`` are named by corner and supply, and runs of bench ``trim`` at the corner's own supply. They were made with R_s at 0.5/74 um (37.7 kOhm at tt) before the degeneration was cut to 0.5/71.4 um. The cut scales every corner by the same factor, so the ratios in the tables still hold.

Parts of the spread
-------------------

Each factor is taken against tt at the same supply, so the supply's own share appears once, in its own row.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - R_s (rppd)
     - 37.72 kOhm
     - 41.19 kOhm, gain x0.916
     - 34.33 kOhm, gain x1.099
     - ``ring``, figure ``rs_kohm``
   * - Loop gain ``vi_gain``
     - 0.859 at 1.08 V, 0.870 at 1.32 V
     - 0.867 at 1.08 V, x1.010
     - 0.865 at 1.32 V, x0.994
     - ``ring``
   * - Ring frequency per stage current
     - 22.52 MHz/uA at 1.08 V, 21.42 MHz/uA at 1.32 V
     - 19.99 MHz/uA at 1.08 V, x0.888
     - 24.77 MHz/uA at 1.32 V, x1.156
     - ``ring``, figure ``stage_mhz_per_ua``
   * - Supply, 1.08 V to 1.32 V at the same corner
     - -3.5%
     - -3.3%
     - -2.5%
     - ``ring`` at both supply ends
   * - Untrimmed gain at ``vg``
     - 0.512 MHz/mV at 1.08 V, 0.494 MHz/mV at 1.32 V
     - 0.421 MHz/mV at 1.08 V, x0.822
     - 0.619 MHz/mV at 1.32 V, x1.252
     - ``ring``, figure ``gain_mhz_per_mv``
   * - Conversion gain at code 0, corner's own supply
     - 1.5351 codes/mV
     - 1.2706 codes/mV, x0.828
     - 1.8920 codes/mV, x1.232
     - ``trim``, figure ``gain_code0``
   * - Bank's reach, gain at code 63 over gain at code 0
     - 1.540
     - 1.548
     - 1.532
     - ``trim``
   * - Mismatch
     - not in these runs
     - not in these runs
     - not in these runs
     - ``trim`` at tt with its 20 samples

The product of the first three rows gives x0.822 at ss_cold and x1.263 at ff_hot, against x0.822 and x1.252 measured for the whole stage. The supply's share between the corner's own supply and 1.2 V is about half of the supply row (+1.8% at ss_cold and -1.8% at ff_hot, an estimate from tt interpolated to 1.2 V). The first ring's gain went as 1/vdd, about 11% over the same half range.

The rppd and the ring push the same way. At ss_cold the resistor is 9% high and the ring's rail sits higher, so each cycle takes more charge. At ff_hot both turn round. On a hand-run deck of the ring alone fed with 8 uA, the rail sat at 0.65 V at ss_cold, 0.56 V at tt and 0.45 V at ff_hot. The current-fed ring cut the ring's share at ss_cold from the first ring's loss of about 26% (switch-limited edges, design review finding D1) to -11%, but its share at ff_hot is +16%.

Coverage and the nominal code
-----------------------------

With 3% of coverage at both ends, the bank must reach 1.892/1.2706 x 1.03^2 = 1.580 times its code-0 gain. It reaches 1.532 to 1.548, so 3% at both ends cannot be had at every locked corner, and nothing is left for mismatch. The best that the bank allows is equal coverage at both ends. Scaling the gain by 4/(1.9666 + 1.8920) = 1.037 puts ss_cold at code 63 and ff_hot at code 0 each about 1.9% inside the bank. R_s was cut by that factor (0.5/74 um to 0.5/71.4 um, 36.4 kOhm at tt, in the stage and in the replica), and tt then trims to about code 30, which is the nominal code of the bench decks, the column's decks and the production trim.

Figures after the cut
---------------------

Bench ``trim`` at each corner's own supply, schematic, with R_s at 0.5/71.4 um and the nominal code at 30. Every locked row of the trim holds at the three corners, but the coverage falls short of the 3% budget at both ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at code 0
     - Gain at code 63
     - Chosen code
     - Gain error
     - Coverage
     - Span
   * - tt
     - 1.5860 codes/mV
     - 2.4417 codes/mV
     - 31
     - +0.44%
     - 20.7%
     - 83.41 MHz
   * - ss_cold
     - 1.3129 codes/mV
     - 2.0348 codes/mV
     - 60
     - -0.01%
     - 1.74%
     - 83.21 MHz
   * - ff_hot
     - 1.9520 codes/mV
     - 2.9883 codes/mV
     - 3
     - -0.03%
     - 2.40%
     - 83.22 MHz

The untrimmed gain at code 0 spans a ratio of 1.487 between ss_cold and ff_hot. Closing the 3% budget at both ends needs a bank that reaches at least 1.58 times its code-0 gain before any room for mismatch, or a ring whose frequency per current moves less with the process and temperature than the 0.89 to 1.16 measured here.

Ring in the column
------------------

The column keeps the first ring, starved from ``vdd``, because the current-fed ring's level shifters stop ``ring_clk`` with the step of a saturated pixel at 85 C (design failure "Ring kept in the column"). With the first ring the untrimmed gain lay about 25% below tt at ss_cold and about 14% below at ff_hot (bench ``trim``, schematic, replica at 1:2), so the parts above hold for rppd and the loop gain, while the ring's frequency per current loses a further share at ss_cold to switch-limited edges and ss_cold lies beyond the bank's reach. The spread of the first ring with the 1:4 replica is in the README's results.

With the VCO drawn and extracted and C_in at 22 units, bench ``trim`` (``signoff sim`` at tt and ss_cold, divider, bank and VCO extracted) read 1.6240 and 2.4489 codes/mV at codes 0 and 63 at tt, and 1.1838 and 1.7494 codes/mV at ss_cold. The bank now reaches 1.508 at tt and 1.478 at ss_cold. The gain at code 63 at ss_cold is 1.077 times the gain at code 0 at tt, above the 1.03^2 = 1.061 that 3% of coverage at both of these ends needs, so both ends can be met by raising the untrimmed gain by a factor between 1.178 and 1.196, with about 1.5% left for mismatch. ff_hot lies between the two.

R_s at 0.5/62 um in the stage and in the replica raised the untrimmed gain by about 1.19. Bench ``trim`` then read 1.9266, 1.3925 and 1.7697 codes/mV at code 0 at tt, ss_cold and ff_hot, and chose codes 5, 59 and 15 with 3.67%, 2.48% and 11.52% of coverage (``signoff sim`` at each corner, divider, bank and VCO extracted). The nominal code is 5, the code that tt chooses. The gain at code 0 spans a ratio of 1.384 between tt and ss_cold, so ss_cold keeps less than the 3% of coverage, while at tt the gain at code 0 lies 3.67% below the target, the room that the mismatch samples at tt have.
