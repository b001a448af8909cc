puctapline datasheet
====================

puctapline is a four-tap travelling-wave transversal equalizer in IHP SG13G2 for the receive side
of a 10 Gb/s multimode-fiber link. The received signal runs down a 100 ohm differential LC ladder
and is picked off every 25 ps by four Gilbert gain cells. Each cell's weight is
(I1 - I2)/(I1 + I2), set by a constant-sum current DAC of 5 bits plus sign, and the cells add their
currents into a second ladder that runs the other way, so tap k reaches the output k x 50 ps after
tap 0. With weights from a least-squares fit, the macro removes the intersymbol interference (ISI)
of a multimode-fiber channel at 10 Gb/s. A bias block and a small sequencer power the macro down
between bursts and raise ready once every tap gain has settled.

The gilbert and dac cells are drawn and extracted with capacitance only, their parallel MOS units
folded. The ladders, their terminations and the bias block are schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - in_p, in_n
     - in
     - line
     - Input ladder, 100 ohm differential, common mode vti
   * - out_p, out_n
     - out
     - line
     - Output ladder, 100 ohm differential into 50 ohm per side to vcc
   * - vti
     - out
     - 3.3 V
     - Input termination voltage for the driver's common mode
   * - iref
     - in
     - 3.3 V
     - Reference current, 100 uA into the macro
   * - en
     - in
     - 1.2 V
     - 1 releases power-down, 0 powers down (asynchronous)
   * - clk
     - in
     - 1.2 V
     - Sequencer clock, 156.25 MHz
   * - rst_n
     - in
     - 1.2 V
     - Asynchronous reset of the sequencer, active low
   * - w0..w3[4:0], s[3:0]
     - in
     - 1.2 V
     - Weight magnitude and sign of each tap, static
   * - ready
     - out
     - 1.2 V
     - 1 when every tap gain is within 1% of final
   * - vcc, vddd, gnd
     - supply
     -
     - Analog supply, digital supply and common ground

Weight coding
-------------

Tap k's weight is (-1)^s_k x w_k/32, where w_k is the 5-bit code (0 to 31), so full scale is
31/32. The DAC keeps I1 + I2 constant and sets I1 - I2 to the weight times that sum. Code 0 of
either sign gives equal DAC currents and closes a switch across the quad bases, which removes the
DAC's and the diodes' mismatch from the zero weight.

.. list-table::
   :header-rows: 1

   * - w_k[4:0]
     - s_k
     - Weight
     - Gain of tap 1 at 1 GHz, port to port
   * - 31
     - 0
     - +0.969
     - -12.05 dB
   * - 8
     - 0
     - +0.25
     - -23.73 dB
   * - 0
     - 0 or 1
     - 0
     - feedthrough only
   * - 8
     - 1
     - -0.25
     - -23.73 dB
   * - 31
     - 1
     - -0.969
     - -12.05 dB

The gains are from the tap sweep (make tap, extracted core, typical) described under Plots. A
negative weight inverts the tap's contribution.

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

The figures below are held at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives and HBT
     - vcc (V)
     - vddd (V)
     - Temperature (C)
   * - typical
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - slow
     - ss
     - wcs
     - 3.135
     - 1.08
     - 0
   * - slow_hot
     - ss
     - wcs
     - 3.135
     - 1.08
     - 85
   * - fast
     - ff
     - bcs
     - 3.465
     - 1.32
     - 85

Connecting the macro
--------------------

The input is DC-coupled to the input ladder, and the ladder's terminations to vti set its common
mode. vti is a reference for the driver, not a supply. It sits 0.15 V under vec, which the
followers' current holds 0.7 to 0.8 V under vcc (0.786 V in the vce bench at slow and 3.465 V,
extracted core), and it sources or sinks 0.14 to 0.17 mA before it moves 50 mV (a DC sweep of the
bias block's vti at slow, typical and fast, schematic). Two drivers are supported:

- A DC-coupled driver whose own common-mode loop follows vti, 50 ohm per side.
- An AC-coupled driver, through capacitors outside the macro (1.5 nF per side in the benches),
  whose line side is biased by the terminations to vti.

Open-collector drivers are not supported, because their tail current would flow out of vti. In
power-down vti and vec are held near their operating levels by a replica that draws 2 uA, so an
AC-coupled line side sees no step at release. At power-down entry they move by 0.11 V (typical) to
0.26 V (slow) and drift back over tens of microseconds; with the AC-coupled driver the line's
capacitance holds vti. The input ladder ends in 45.5 ohm of rppd per side to vti, and the output
ladder, one section past tap 3, in 50.5 ohm per side to vcc. These values balance the far-end
echoes between slow_hot and fast, because rppd and the ladders' MIM move in opposite directions
over the corners. You load out_p and out_n with 50 ohm per side to vcc. The benches add 50 fF
per side, feed the input with 20 ps edges, and take the reference current from a PMOS mirror on
vcc with its own compliance.

Wake and power-down
-------------------

You release power-down by raising en. With en and bias_ok high, the sequencer's reset is
released through two flip-flops, bias_en rises on the third clock edge, and the sequencer counts
12 cycles with the reference present. It then raises tap_en, counts 12 more cycles and raises
ready, 173 ns after en at 156.25 MHz. At that time every tap's gain is within 0.1% of its final
value. ready, tap_en and bias_en fall together, without a clock, when en or bias_ok falls.

When en is low the macro draws 121.3 uA (typical) to 131.9 uA (slow and slow_hot) at 85 C, summed
over vcc, vddd and the reference input, with the DC-coupled driver, and 129.6 uA at fast with the
AC-coupled one (powerdown and powerdown_ac benches, the CI run of commit ddb23f9, extracted core).
About 100 uA of it is the reference current, which the macro keeps drawing in power-down; the
rest, 21 to 32 uA, comes from vcc and vddd. This is above the
stretch goal of 10 uA, which only a reference path cut in power-down could reach.

bias_ok is high when the reference current is present and vcc is above the supply detector's
threshold. The nominal threshold sits above the lowest supply at which every tap gain is within 1%
of its value at 3.135 V. With mismatch the trip spreads, and at slow it can fall under the window's
lower edge, so below 3.135 V a rising ready does not ensure that every tap has its headroom. The
project's rows hold the 20 mismatch samples of the table inside the window at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest vcc for 1% gain at 400 mVppd (extracted)
     - Window edge
     - Detector trip, 20 samples (schematic)
   * - typical
     - 2.899 V
     - 2.95 V
     - 3.017 to 3.094 V
   * - slow
     - 3.030 V
     - 3.038 V
     - 3.046 to 3.119 V
   * - slow_hot
     - 2.983 V
     - 2.99 V
     - 3.018 to 3.107 V
   * - fast
     - 2.695 V
     - 2.85 V
     - 2.985 to 3.072 V

The lowest vcc is read with 400 mVppd at 1 GHz at the input, so the tails' headroom at the swing's
trough counts, and every figure of the table is from the CI run of commit ddb23f9 (headroom and
detector benches). The detector compares 64 and 8 separate HBT units, whose area errors average,
so its trip spreads by 19 to 20 mV (1 sigma, 20 samples at slow, schematic; design notes,
"Supply detector slimmed, and its spread").

Near its trip the detector's current comparison is slow. After a 1 us supply ramp with en already
high, ready comes 240 ns (fast) to 726 ns (slow_hot) after the ramp's end (startup bench, the CI
run of commit ddb23f9); the crossed corners of make crossed were not run again with this detector.
Every row is met. If the reference current is lost, ready falls, and when the reference returns
the wake starts again.

Equalizing a channel
--------------------

The weights are static pins. You set tap k to code c with w_k[4:0] = abs(c) and s_k = 1 for a
negative c. To equalize a channel, take the four single-tap responses from an AC of the macro,
fit the weights to a single clean cursor by least squares and round them to codes, as the filter
bench does (puctapline/filterbench.py). ISI here is 20 log10 of the main cursor over the main
cursor less the summed magnitudes of the other cursors, at the best sampling phase.

You can try another channel on the model first. Describe it in a channel file beside
tests/cases/mmf5db.toml (a Gaussian channel with its ISI and edge time), fit the model at a
corner with ``make fit CORNER=slow`` and run ``make eye CHANNEL=name CORNER=slow``, which prints
the ISI before and after and draws the pulses into build/eye.

Performance
-----------

Every figure is from the sign-off run of commit 6831178 (``signoff run signoff/puctapline.toml``,
outside CI) unless the row says otherwise. The view says what was simulated:

- extracted: the whole macro with the extracted gilbert and dac, and the ladders and the bias
  block as schematic.
- schematic: the bias block alone on its schematic.
- model: the macro with four Verilog-A tap cells on the same ladders, each fitted to the extracted
  tap at the corner of the run.

"Worst" is the worst value over the four corners, and over the mismatch samples where the row has
them. Every row of the analog macro is met except the stretch row on power-down current and the
V_CE row, which the quad passes at release (Open items). The sequencer's rows are under Sequencer
logic.

In the run of commit 6831178, which shared the machine with other simulations, the tap bench did
not finish within its 20 minutes at slow, slow_hot and fast, so the three rows of that bench (delay spread, bandwidth and ripple) have no figure there
at those corners. Their figures at those corners are from the CI run of commit 4bcb54f, whose tap
deck and cell netlists are identical to those of the run of commit 6831178. At typical both runs
read the same three values. The run of commit 6831178 ended SIGNOFF FAIL because of those missing
figures. Everything else that failed in it is listed in signoff/pending.

Equalization
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - View
   * - Residual ISI of the 5 dB Gaussian channel, whole circuit, typical
     - at most 2 dB
     - 0.18 dB
     - typical
     - extracted
   * - Residual ISI, whole circuit
     - at most 2 dB
     - 0.22 dB
     - slow_hot
     - extracted
   * - Channel ISI at the filter input
     - 4.95 to 5.05 dB
     - 4.985 dB
     - fast
     - extracted
   * - Residual ISI on the model, PRBS7 at 10 Gb/s
     - at most 2 dB
     - 0.17 dB (CI run of commit cff8df9)
     - slow
     - model
   * - Channel ISI at the model input
     - 4.95 to 5.05 dB
     - 4.988 dB
     - typical
     - model
   * - Single-bit response, model against extracted transistors, worst of four taps at the
       transistors' peak
     - at most 5%
     - 0.89% (CI run of commit cff8df9)
     - slow
     - model and extracted

The weights are fitted at each corner, on the transistors for the filter bench and on the model for
the eye bench. The model's single-bit response is compared with the transistors' for each tap at
+31 through the whole macro, sampled at the time of the transistors' peak, and the row reads the
worst of the four taps. The model's path is fitted to the tap's gain and group delay, so a model
that is late reads as an error (a pulse 25 ps late reads 8 to 9%).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, extracted
     - ISI in, out (dB), extracted
     - Codes, model
     - ISI in, out (dB), model
     - Pulse peak error
   * - typical
     - 1, -10, 31, -8
     - 4.986, 0.181
     - 1, -11, 31, -7
     - 4.988, 0.105
     - 0.13%
   * - slow
     - 1, -10, 31, -8
     - 4.992, 0.186
     - 0, -5, 31, -13
     - 4.997, 0.105
     - 0.84%
   * - slow_hot
     - -5, 31, -10, -3
     - 4.991, 0.224
     - -5, 31, -10, -3
     - 4.998, 0.126
     - 0.33%
   * - fast
     - 1, -10, 31, -4
     - 4.985, 0.164
     - 1, -10, 31, -4
     - 4.994, 0.150
     - 0.005%

Tap cell
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - View
   * - Group delay spread at 5 GHz, weights of at least a quarter of full scale, both signs
     - at most 2 ps
     - 0.91 ps (CI run of commit 4bcb54f)
     - slow
     - extracted
   * - Tap bandwidth into its ladder load
     - at least 7 GHz
     - 29.3 GHz (CI run of commit 4bcb54f)
     - slow_hot
     - extracted
   * - Full-weight gain at 400 mVppd and 1 GHz against small-signal gain
     - within 1 dB
     - -0.046 dB
     - fast
     - extracted
   * - Zero-weight feedthrough from 1 to 5 GHz, 20 mismatch samples, before trim
     - at most -30 dB
     - -31.1 dB (CI run of commit cff8df9, whose 20 samples are drawn anew)
     - typical, sample 18
     - extracted
   * - Largest npn13G2 collector-emitter voltage at 3.465 V
     - at most 1.5 V
     - 1.502 V at release, not met (the vce_ac deck with tap_en in 1 ns steps, run in ngspice
       outside the sign-off on the circuit of commit 6203e9f)
     - slow at 3.465 V
     - extracted
   * - Largest port reflection from 0.1 to 100 GHz, at 0 and 85 C
     - at most 0 dB
     - -0.0096 dB
     - fast at 0 C
     - extracted
   * - Group delay ripple of any tap's port transfer from 1 to 6 GHz (project row)
     - at most 40 ps
     - 36.9 ps (CI run of commit 4bcb54f)
     - slow_hot
     - extracted

The quad's V_CE at release depends on the level of the input while the tails come up: one pair
side then carries both tails before the output current flows, so the quad's V_CE is the weak
diode's V_BE plus the quad's V_BE at that current. With the AC-coupled driver, 400 mVppd at
100 MHz and tap_en moved in 1 ns steps it read 1.480 to 1.502 V at slow and 3.465 V, over 1.5 V
at two of the eight phases (the vce_ac deck's first run, run in ngspice outside the sign-off on
the circuit of commit 6203e9f, with vec's 60 pF hold capacitor, extracted core; design notes,
"Quad V_CE at release against the tone's phase"). That sweep was not rerun with the 120 pF hold
capacitor. With the DC-coupled driver the quad at release reads 1.4795 V at the vce bench's own
phase of the input (vce bench, CI run of commit f8e3025), and the largest V_CE there is a quad's
during the 1 us supply ramp, 1.4887 V (CI run of commit 6203e9f). With the DC-coupled driver too
the quad passes 1.5 V at release when the input is held near a crest of 400 mVppd while the
tails come up, as a line held at one level through a wake may be. The limit therefore does not
hold at release with either driver, and this is an open item of the pending list. With the AC-coupled
driver and a 1 GHz tone through the sequencer's release, the followers reach 1.467 V and the quad
1.476 V (vce_ac bench, slow at 3.465 V, signoff sim of the circuit of this datasheet, extracted
core): vec's 120 pF holds its rise before the tails conduct.

Wake, bias and power
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - View
   * - Ready after release of power-down
     - at most 200 ns
     - 173.0 ns
     - every corner
     - extracted
   * - Tap gain error at ready
     - at most 1%
     - 0.096%
     - slow_hot
     - extracted
   * - Bias currents after a supply ramp and after release
     - at most 1%
     - 0.070%
     - slow_hot
     - extracted
   * - Tap gain error at ready after a 1 us supply ramp (project row)
     - at most 1%
     - 0.095%
     - slow_hot
     - extracted
   * - Tap gain error at ready, reference arriving 500 ns after release (project row)
     - at most 1%
     - 0.098%
     - slow_hot
     - extracted
   * - Ready rising before the reference is back (project row)
     - 0
     - 0
     - every corner
     - extracted
   * - Lowest vcc with every tap gain within 1% of its value at 3.135 V (project rows)
     - per corner, in Wake and power-down
     - 3.030 V against 3.038 V
     - slow
     - extracted, CI run of commit ddb23f9
   * - Supply detector trip inside the window, 20 samples (project rows)
     - per corner, in Wake and power-down
     - 3.046 V against 3.038 V, 3.119 V against 3.135 V
     - slow
     - schematic, CI run of commit ddb23f9
   * - Power, all taps at full weight
     - at most 150 mW
     - 116.3 mW
     - typical
     - extracted

Sequencer logic
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - View
   * - Self-checking sequencer bench failures
     - 0
     - 0
     - RTL and synthesised netlist in Icarus (CI run of commit cff8df9)
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL and synthesised netlist in Icarus (CI run of commit cff8df9)
   * - Routing and DRC violations of the sequencer layout
     - 0
     - 0 (router 0, antenna nets 0, kit DRC items 0; global density and fill coverage left to the chip's fill)
     - routed layout (CI run of commit cff8df9)
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 4.15 ns at slow (4.67 ns at fast; recovery at least 5.47 ns)
     - routed layout with extracted parasitics, slow and fast Liberty
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.092 ns at fast (0.371 ns at slow; removal at least 0.17 ns)
     - routed layout with extracted parasitics, slow and fast Liberty

Stretch rows
~~~~~~~~~~~~

Stretch rows are printed by the sign-off and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Goal
     - Worst
     - Corner
     - View
     - Status
   * - Residual ISI on the model
     - at most 1.5 dB
     - 0.15 dB
     - fast
     - model
     - met
   * - Supply current in power-down at 85 C, with the reference input
     - at most 10 uA
     - 131.9 uA
     - slow, slow_hot
     - extracted, CI run of commit ddb23f9
     - missed

Plots
-----

``make plots`` (puctapline/plots.py) draws the pulse plots from the sign-off run of commit
6831178, and the tap plot from the sweep that ``make tap`` recorded on the same circuit.

.. image:: filter-pulses.png

The single-bit responses at the input and output pins of the whole macro at each corner (filter
bench, extracted), recovered from its PRBS7 record and each scaled to its own peak. The output is
sampled at the best phase, where its neighbours cross zero.

.. image:: eye-pulses.png

The same responses on the model's macro (eye bench, model), with the codes that the least-squares
fit chose on the model.

.. image:: tap-typical.png

Gain at 1 GHz and group delay at 5 GHz of tap 1 at every code with the other taps at zero, port to
port with the code-0 transfer taken off (``make tap CORNER=typical``, extracted, recorded in
doc/tap-typical.csv). The grey band marks the codes under a quarter of full scale, which the delay
spread row leaves out. Over those codes tap 1's delay moves by 0.02 ps, and its gain at
400 mVppd changes by at most 0.047 dB at any code.

Sequencer
---------

The sequencer (rtl/sequencer.sv) steps through the wake sequence under Wake and power-down. rst_n,
en and bias_ok form one clear, which resets the two flip-flops of a reset synchroniser at once.
Their output, released through both stages, resets the count and the three output flip-flops,
which hold the wake state themselves. Every flip-flop has an asynchronous reset, and no output is
decoded from state bits, so none can glitch on a state change. Its outputs pass through level
shifters in the bias block before they reach the 3.3 V switches. In the transistor benches the
RTL runs in Icarus, co-simulated with ngspice. Its own self-checking Icarus bench and reset test,
and its layout through the kit's stock OpenROAD flow at the slow and fast corners with a 5%
derate, give the rows under Sequencer logic.

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - bias_en after en, reference present
     - 3 rising clock edges (2 reset synchroniser stages and 1 state step)
   * - tap_en after bias_en
     - 12 cycles (N_BIAS)
   * - ready after tap_en
     - 12 cycles (N_TAP)
   * - ready after en
     - 27 rising edges, 173.1 ns in the transistor wake bench at typical
   * - ready, tap_en and bias_en after en or bias_ok falls
     - together and without a clock, within 1.16 ns on the synthesised netlist at slow
   * - ready after bias_ok rises again
     - at least 24 cycles with en and bias_ok high

These timings are from the Icarus bench (tb/sequencer_tb.sv, ``make tb``), which runs the
sequencer against a model of the bias block: bias_ok rises 40 ns after the reference current
comes and 5 ns after a supply comparator with 20 mV of hysteresis trips, falls 2 ns after either
goes, and chatters on a supply ramp with 60 mV of ripple. The bench drops en and bias_ok at 34
phases of the clock, the edge included, held and as pulses shorter than a period, and checks that
every output falls at once and rises cleanly again. It runs on the RTL and on the flow's
synthesised netlist with the kit's cell models at slow and fast delays, and counts any output
pulse shorter than a period as a failure. It also holds rst_n low with every input at 0 and then
at 1, releases it, and finds no output at X or Z.

The layout comes from ``make flow`` (flow/run.sh), which runs the kit's stock OpenROAD flow with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5% derate on every delay
and the 156.25 MHz clock, then the kit's DRC deck and a timing run on the routed layout with
extracted parasitics, one corner at a time. The outputs have a budget of a fifth of the period.
en, bias_ok and rst_n reach only the reset synchroniser's clear pins and are not timed against
the clock; the released reset is timed like any other path, with recovery and removal checks.
The block has 10 flip-flops in a 65 x 65 um core of a 100 x 100 um die. The kit's
DRC deck reports 15 global density and fill coverage items on this bare block, which the chip's
fill settles. The violation count leaves them out, and signoff/pending lists that.

Drawn cells
-----------

The tap cell and its DAC are drawn with the kit's npn13G2 cells and KLayout PCells by
layout/gilbert.py and layout/dac.py (``make layout``). Each passes the kit's DRC deck and matches
its schematic unit for unit in LVS in its own configuration (signoff/gilbert.toml and
signoff/dac.toml). The gilbert's figures are from ``signoff run signoff/gilbert.toml`` at commit
e53dde2 and the dac's from the CI run of commit 52a668d, both extracted.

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
by 0.48% of full scale, and no sample is more than 1% of full scale from its ideal. The zero
switch in the tap removes the code 0 error (dacmatch bench, extracted).

Open items
----------

These items stand in signoff/pending, which CI prints before the tests:

- With every tap at +31 the quad's V_CE passes 1.5 V at release when the input is near a crest
  as the tails come up, with either driver, at slow and 3.465 V (1.502 V, V_CE row). No row of
  the sign-off holds the quad over the input's phase.
- At the crossed corners slow_high and fast_wcs (3.465 V with wcs passives) the filter bench's
  transient stops 1 to 5 ns into the pattern with a timestep too small. The same deck with
  trapezoidal integration ran through at fast_wcs with 0.32 dB of residual ISI. The crossed
  corners are in the record "Crossed corners".
- The planted fault degeneration_width is a listed miss. Drawn consistently, a degeneration
  resistor ten times too wide (12 ohm) still leaves the gain change at 400 mVppd inside the 1 dB
  limit (-0.92 dB at fast), so the compression row can't catch it. The fault
  reference_diode_units covers the same row.
- The flow's violation count leaves out the kit's 15 global density and fill coverage items on
  the bare sequencer block, which the chip's fill settles.

Outside that list, the tap bench did not finish within its 20 minutes at slow, slow_hot and fast
in the sign-off run of commit 6831178, on a machine shared with other simulations, as Performance
says.
