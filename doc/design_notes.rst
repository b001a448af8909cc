Design notes
============

Each failure met while the design was built, with its cause and the fix. Figures are from the
schematic with estimated wire loads, in the dev decks or bench runs named.

DAC sum 6.6% high
   The first DAC had uncascoded 1 um mirror units. Its sum came out at 533 uA and code 0 was off
   by 3 uA, because the reference diode sits near 1 V while the sources sat at 1.7 to 2 V behind
   their switches. Cascodes on every unit brought the sum to 499.8 uA, and an always-on dummy
   switch in the fixed branch brought code 0 within 20 nA.

Small weights 7 to 9% low
   The quad's own ohmic and high-injection resistance lowered the small-signal weight at small
   codes. A 10 ohm resistor in series with each diode bank, chosen by a sweep from 0 to 35 ohm,
   keeps the gain per code within 1.3% of the code-31 value at every corner.

Zero switch too weak
   A 40 um hv PMOS across the quad bases measured about 190 ohm, so 45% of the diode mismatch
   passed at code 0. It is 200 um now (about 38 ohm); the charge it injects when nz moves settles
   within the bias window.

Bias current kick at tap enable
   With vti's current sink sharing the reference gate, ibt jumped 25% when tap_en rose. The sink
   has its own diodes now, and the step is 0.2%.

vti 60 mV low
   The uncascoded vti sink ran 9% high. It is cascoded, and vcc - vti is 0.90 V at typical.

Logic bridge counted two clock edges
   An ngspice adc_bridge with separate low and high thresholds passes through the unknown state on
   every edge, and Icarus took each 0-x-1 edge as two rising edges, so the sequencer ran at twice
   the clock rate. Each bridge now has a single threshold at vddd/2.

Operating point of the whole macro
   Dynamic gmin stepping, source stepping and the transient operating point all failed for the
   macro at typical and 85 C, and in power-down at every corner. Three causes were found. The
   rhigh bleed resistors (r3_cmc) near vcc and the 2 um rsil diode resistors carrying 500 uA
   above the model's jmax left singular nodes; the bleeds are now long hv NMOS devices switched
   by the tap enable (which also takes them off the tails in operation), and the diode resistors
   are rppd. The supply detector's comparator at tens of nA was where every fallback failed. The
   benches that need power-down enter it from a running state and check it before the release.

Bench run time
   One operating point of the macro takes about 9 s (some 760 Newton iterations through dynamic
   gmin stepping), and a transient at 2 ps steps about 35 s per ns with klu and twice that with
   reltol = 1e-4. The tap bench therefore solves one operating point per point (one AC sweep
   each, 61 points), the filter bench samples its pattern every 5 ps and reads it on the 2 ps
   grid, and klu is used in every bench.

Negative ngspice vector literals
   `compose name values 0 31 -31` makes a two-element vector, because ngspice reads "31 -31" as
   a subtraction. Negative values are written in parentheses.
