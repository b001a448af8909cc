puctapline datasheet
====================

puctapline is a four-tap travelling-wave transversal equalizer in IHP SG13G2. The received signal
runs down a 100 ohm differential LC ladder and is sampled every 25 ps by four Gilbert gain cells.
Each cell's weight is (I1 - I2)/(I1 + I2), set by a constant-sum current DAC of 5 bits plus sign,
and the cells add their currents into a second ladder that runs the other way, so tap k reaches
the output k x 50 ps after tap 0. With the weights from a least-squares fit, the macro removes
the intersymbol interference of a multimode-fiber channel at 10 Gb/s.

The gilbert and dac cells are drawn, and every macro figure on this page comes from their
extracted netlists (capacitance only, parallel MOS units folded) with the ladders and the bias
block as schematic, in the run named beside it. The model figures of the specification are not
built yet; signoff/pending lists them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 3.135
     - 3.3
     - 3.465
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     -
     - 85
     - C
   * - Reference current into iref
     -
     - 100
     -
     - uA
   * - Sequencer clock
     -
     - 156.25
     -
     - MHz

Corners: typical (tt, 3.3 V, 27 C), slow (ss and wcs, 3.135 V, 0 C), slow_hot (ss and wcs,
3.135 V, 85 C) and fast (ff and bcs, 3.465 V, 85 C).

Performance
-----------

Every figure is from the sign-off run of commit c27739c (``signoff run signoff/puctapline.toml``,
outside CI, gilbert and dac extracted), except the startup row, from ``signoff sim`` of the startup
bench at commit 3460133; worst over the corners named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Where
     - Status
   * - Residual ISI, 5 dB Gaussian channel, whole macro, typical
     - at most 2 dB
     - 0.18 dB
     - typical
     - met
   * - Residual ISI, whole macro, every corner
     - at most 2 dB
     - 0.22 dB
     - slow_hot (0.16 to 0.22)
     - met
   * - Channel ISI at the filter input
     - 4.95 to 5.05 dB
     - 4.985 dB
     - fast (4.985 to 4.992)
     - met
   * - Group delay spread at 5 GHz, weights of a quarter scale and more
     - at most 2 ps
     - 0.91 ps
     - slow
     - met
   * - Tap bandwidth into its ladder load
     - at least 7 GHz
     - 29.3 GHz
     - slow_hot
     - met
   * - Group delay ripple of any tap, 1 to 6 GHz (own row)
     - at most 40 ps
     - 36.9 ps
     - slow_hot (11.3 to 36.9)
     - met
   * - Full-weight gain change at 400 mVppd, 1 GHz
     - within 1 dB
     - -0.046 dB
     - fast
     - met
   * - Zero-weight feedthrough, 20 mismatch samples
     - at most -30 dB
     - -31.5 dB
     - typical
     - met
   * - Largest npn13G2 V_CE at 3.465 V
     - at most 1.5 V
     - 1.488 V
     - slow (quad at release)
     - met, 12 mV of margin
   * - Largest port reflection, 0.1 to 100 GHz
     - at most 0 dB
     - -0.0096 dB
     - fast, 0 C
     - met
   * - Ready after release
     - at most 200 ns
     - 173 ns
     - every corner
     - met
   * - Tap gain error at ready
     - at most 1%
     - 0.096%
     - slow_hot
     - met
   * - Bias error after a supply ramp and after release
     - at most 1%
     - 0.070%
     - slow_hot (ramp)
     - met
   * - Power, all taps at full weight
     - at most 150 mW
     - 116 mW
     - typical
     - met
   * - Power-down current at 85 C (stretch)
     - at most 10 uA
     - 41.5 uA
     - fast
     - missed (stretch row, gates nothing)

.. image:: pulse-typical.png

The plot shows the single-bit responses at the input and output pins recovered from the filter
bench's PRBS7 record at the typical corner (make plots, from the sign-off run of commit c27739c,
gilbert and dac extracted). The output is sampled at the best phase, where its neighbours cross
zero.

Using the macro
---------------

You release power-down by raising en. The sequencer synchronises en and bias_ok, raises bias_en,
counts 12 cycles with the reference present, raises tap_en, counts 12 more and raises ready,
about 173 ns after en at 156.25 MHz. ready falls at once when en or bias_ok falls. bias_ok is
high when the reference current is present and vcc is above the supply detector's threshold
(3.00 to 3.11 V rising over 20 mismatch samples at each corner, detector bench, schematic
bias block alone, sign-off run of commit c27739c). That trip sits above the lowest supply at which
every tap gain is within 1% of its value at 3.135 V (2.68 V at fast to 3.02 V at slow, headroom
bench, extracted core). After a 1 us supply ramp to 3.135 V the detector needs up to 200 ns past
the ramp's end to see the supply, so ready then comes up to 370 ns after it (startup bench,
slow_hot).

The weights are static pins. You set tap k to code c with w_k[4:0] = |c| and s_k = 1 for a
negative c. To equalize a channel, take the tap responses from an AC of the macro, fit the four
weights to a single clean cursor by least squares and round them to codes, as the filter bench
does (puctapline/filterbench.py).

vti sits about 0.75 V under vcc in operation (0.6 V across vec's resistor and 0.15 V from vec)
and rises to vcc in power-down; it is meant as the driver's
common mode. The input ladder ends in 45.5 ohm of rppd per side to vti, and the output ladder, one
section past tap 3, in 50.5 ohm per side to vcc: rppd and the ladders' MIM move in opposite
directions over the corners, and these values balance the far-end echoes between slow_hot and
fast. You load out_p and out_n with 50 ohm per side to vcc.

Drawn cells
-----------

The tap cell and its DAC are drawn with the kit's npn13G2 cells and KLayout PCells by
layout/gilbert.py and layout/dac.py (``make layout``). Each passes the kit's DRC deck and matches
its schematic unit for unit in LVS in its own configuration (signoff/gilbert.toml and
signoff/dac.toml; gilbert from ``signoff run`` at commit e53dde2, dac from the CI run of commit
52a668d, extracted).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Own row
     - Worst
   * - gilbert
     - 168.8 x 115.4 um
     - tap bandwidth, tap node voltage to output current, at least 7 GHz
     - 29.5 GHz at slow_hot
   * - dac
     - 69.7 x 167.0 um
     - difference current at the end of the wake window against final, at most 1%
     - 0.0001% at every corner

.. image:: gilbert-layout.png

.. image:: dac-layout.png

The pictures come from ``make layout`` (layout/png.py on the built GDS). In a 20-sample mismatch
run of the extracted dac at typical, I1 - I2 at full scale spreads by 0.15% (1 sigma) and code 0
by 0.48% of full scale, and no sample is more than 1% of full scale from its ideal; the zero
switch in the tap removes the code 0 error (dacmatch bench, extracted).

