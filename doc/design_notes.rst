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
   kept the gain per code within 1.3% of the code-31 value at every corner with 16 diode units a
   side. With 32 units (see the quad's V_CE at release) the resistor was scaled to 12.6 ohm for
   the halved current density, and the sweep was not repeated. The tap bench's tap 1 points
   (codes +-8, +-16, +-24 and +-31, others at 0) then give a gain per code within 1.2% of the
   code-31 value at typical and 0.4% at slow_hot, at 100 MHz (signoff sim tap, schematic).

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
   macro at typical and 85 C, and in power-down at every corner. The kit resistors were run
   without their self-heating network (sw_et = 0), and ngspice then reported singular matrices
   and NaN on their thermal nodes; with sw_et = 1 on every kit resistor, and starting guesses
   for the main nets in the bench fixture, the running state converges at typical, slow,
   slow_hot and fast. The rhigh bleeds were also replaced by long hv NMOS devices switched by the
   tap enable (off in operation), the 2 um rsil diode resistors, which ran past their jmax, by
   wide rppd, and the supply detector's comparator, whose nA branches were where every fallback
   failed, now runs at 1 uA. Two states still do not converge: power-down at typical, and the
   running state with the typical models at exactly 85 C (it converges at 75 C, and at 85 C with
   any one of the HBT, MOS or resistor libraries at another corner). Benches therefore reach
   power-down from a running state, or by powering up into it, and check it before a release.

Follower V_CE at release
   In the first vce run (3.465 V, typical) a follower reached 1.56 V collector-emitter 14 ns after
   tap enable. vti, pulled down by its own fast sink, fell before vec, which only drops once the
   follower sinks have come up. vti now hangs under vec (a resistor from vec, its MIM to vec as
   well), so the follower sees vec - vti plus one V_BE at every moment; the same run gave
   1.47 V, at the pair. With 0.3 V from vec to vti the pair reached 1.45 V in operation and
   1.507 V at power-down entry at the slow corner and 3.465 V (first sign-off run), because
   the wcs resistors put vti 1.0 V under vcc, and the drop from vec became 0.25 V. Once the
   operating point at slow_hot and 3.465 V converged (500 Newton iterations), the pair showed
   1.513 V in operation and 1.543 V at power-down entry there: the pair and the followers run
   at a higher current density than the quad and the diodes, so their V_BE falls less with
   temperature and the pair takes the difference. The drop is now 0.15 V, which gave 1.440 V
   at slow_hot and 1.489 V (the quad at release) at slow, both at 3.465 V, and leaves the
   followers about 0.95 V (signoff sim vce, schematic).

Supply detector slow and fragile
   The first bandgap comparator ran at about 100 nA, so bias_ok rose 0.5 to 2.4 us after a 1 us
   vcc ramp, and its HBT bank at tens of nA was where the operating point failed. It now runs at
   1 uA a branch with a single Nx = 8 device, and bias_ok follows within 100 ns. A hold sink on
   its output removed a 10 to 35 ns glitch of bias_ok near vcc = 2 V during the ramp.

Power-up from zero at the slow corner
   The startup bench's ramp starts with vcc at zero, where every HBT sits at zero current, and
   its operating point failed at the slow corner in the first sign-off run. The ramp now starts
   from zero node voltages (uic), as a power-up does.

Co-simulation across a reset
   After an ngspice reset the d_cosim instance came back with no inputs or outputs, so the
   startup bench's cases could not share one deck through alterparam. They are one transient
   now (ramp, then a power-down and a release), and the late and absent reference cases are the
   reference bench.

Bench run time
   One operating point of the macro takes about 9 s (some 600 to 800 Newton iterations through
   dynamic gmin stepping), and each transient step about 70 ms. The tap bench therefore solves
   one operating point per point (one AC sweep each); with 61 points it ran past 20 minutes at
   the slow corner in the first sign-off run, so the neighbours' -31 state was dropped (41
   points, 6 minutes at slow alone). klu is used in every bench.
   In the filter bench a PWL source with a point every 5 ps cut every step to under 1 ps (each
   point is a breakpoint) and the transient took 16 minutes. A file source with no breakpoints
   let the steps grow to 4 to 10 ps, which moved the input ISI by 0.1 to 0.5 dB against a run
   at fine steps. The pattern now has a point every 10 ps: the steps stay near 1.3 ps and the
   transient takes about 9 minutes at typical (5.02 dB at the input, 0.48 dB at the output, in
   a dev run of the bench's own deck).

Negative ngspice vector literals
   `compose name values 0 31 -31` makes a two-element vector, because ngspice reads "31 -31" as
   a subtraction. Negative values are written in parentheses.

Sweep of one tap over every code
   The first make tap CORNER=typical (eight workers) failed its first operating points, tap 1
   at code -31 and its neighbours (gmin stepping, source stepping and the transient fallback),
   and recorded nothing. The sweep now runs one AC (1 to 5.1 GHz) and one 400 mVppd transient per
   code, takes the small-signal gain from the AC, starts from the fixture's code-aware guesses,
   tries a failed operating point three ways and records a code that still fails as a row
   without figures. At typical every code converged at the first try: the gain per code follows
   20 log(code) within 0.1 dB, the delay spread over codes of a quarter scale and more is
   0.12 ps and the largest gain change at 400 mVppd is 0.04 dB (doc/tap-typical.csv, 5 minutes
   on eight workers, schematic).

Quad V_CE at release
   With every tap at +31 and 400 mVppd at 100 MHz, the vce bench at slow and 3.465 V gave
   1.505 V across a quad device 16 ns after tap enable. While the tails ramp up, the pair
   switches fully at each signal crest, so one output side gets no current and stays at vcc,
   while the quad emitters already sit near their final level (they follow the logarithm of the
   current). A 40 ohm resistor above both diode banks, which lowers the quad bases, made it
   worse (1.527 V): it widens the quad and relieves the pair. The fix goes the other way: 32
   diode units a side instead of 16 lift the quad bases by 18 mV, and the pair, which took the
   difference, gets its own relief at power-down entry, where its 1.458 V came from the quad
   emitters rising with the DAC cut while the tail gates still discharged through a 1 um
   switch; a 10 um switch empties them in about 2 ns. The same run then gave 1.488 V, at the
   quad at release (signoff sim vce, slow, vdd = 3.465 V, schematic).

Stale points in the tap bench, and operating points at fast and slow_hot
   In the first full sign-off run of the 41-point tap bench, two operating points at slow_hot
   failed (gmin stepping, source stepping and the transient fallback, which crawled for about
   15 minutes), and the deck wrote the previous point's response under the new codes: a failed
   AC leaves the previous plot current. The bench then ran past its 20 minute limit. The deck
   now compares each plot's name with the last one written and writes nothing for a failed
   point, the transient fallback is off (a step size of 0), and the post refuses two different
   code sets with the same response and a missing point of any tap at +-8 or +-31.
   Trying a failed point again in the deck (500 Newton iterations, a 1 Gohm shunt, fixed gmin
   and source ladders, a power-up with ramped sources) recovered the data, but signoff fails a
   run on any ngspice error, so only a setting that converges at the first try serves. The
   failures are fixed per point and corner: every tap at +31 failed at fast with ngspice's
   defaults, with 1000 Newton iterations, with a shunt to ground on every node (gshunt) and with
   fixed gmin ladders, while the self-heating HBTs report NaN in the first Newton steps (a first
   look suggested that points converge when run alone, but those one-point decks indexed a
   scalar and never set the codes). The starting guesses of the quad bases and emitters were one
   value for every code; they now follow the code (the diode drop at the current each side
   gets), and with them the vce bench converged at every corner with the defaults, the tap
   bench at 163 of 164 points. The last, tap 3 at -31 with the others at +31 at fast, converged
   with gmin at 1e-11, which the tap bench now uses.

Stability bench at 85 C
   The stability bench found its operating point by a 300 ns transient alone, because gmin and
   source stepping used to fail at typical and 85 C. With the code-aware starting guesses that
   transient failed at typical and at fast with 85 C (a singular thermal node of a weak-side
   diode, then a step too small), in the CI run after the diode change. Newton, gmin and source
   stepping with gmin at 1e-11 and the transient fallback off, as in the tap bench, converged in
   all eight runs (four corners at 0 and 85 C, signoff sim stability, schematic).

Supply detector outside its window
   The detector's rising trip has to sit between the lowest vcc at which every tap gain is
   within 1% of its value at 3.135 V and 3.135 V. The headroom bench put that lower edge at
   2.887 V (typical), 3.016 V (slow), 2.964 V (slow_hot) and 2.683 V (fast), and the first
   detector tripped at 2.860, 2.865, 2.926 and 2.882 V (detector bench, schematic), under the
   edge at three corners, so during a slow ramp ready could rise with the taps short of
   headroom. Its trip also rose 0.7 mV/K, while the edge falls about 0.6 mV/K. The bandgap now
   carries a little less PTAT voltage (its trip falls 0.1 to 0.3 mV/K) and the divider puts
   the trip at 3.03 to 3.07 V.

Supply detector spread
   The comparator's single Nx = 8 device and its Nx = 1 partner each draw one 10% area error,
   and rhigh matches to 5% over the square root of its area in um2, so a 0.5 x 16.5 um PTAT
   resistor alone moved the trip by about 25 mV (1 sigma). With 32 and 4 separate units, wide
   resistors and 4 x 16 um mirrors the spread over 20 samples at slow was still 37 mV (1 sigma)
   in a first cut at an 8:1 current density. The comparison now runs at I2 = 8 I1, so the units
   see a 64:1 current density and the PTAT voltage needs half the gain, the PTAT resistors are
   2 um wide and the divider 1 um wide. The spread is 18 to 21 mV (1 sigma, 20 samples at each
   corner, detector bench, schematic).

Supply detector behind a fast ramp
   With 4 x 16 um mirrors on 0.5 uA, bias_ok rose 240 ns after a 1 us vcc ramp had reached
   3.135 V at the slow corner, where the trip sits only 70 mV under the final supply, so ready
   came after the startup bench's en fell, and the bench measured the next release instead
   (bias_error_pct 391643%). Near the trip only the difference of the compared currents slews
   the output node. The copies are 2 x 8 um and larger now, and z compares I2 / 2 with 4 I1
   at about 2 uA each; ready then rose at 1137 ns in the same run and both rows were met
   (startup bench, slow, schematic). On a 1 us ramp bias_ok still rises early, because the I2
   side settles before the two mirrors of the I1 side: about 110 mV early at slow and about
   450 mV early at slow_hot, where it rose near 2.6 V (a 1 us ramp of the bias block alone,
   schematic). ready follows 27 cycles later, when vcc has reached 3.123 V, and the startup
   bench's bias error at ready is 0.92% there (CI run of commit 52a668d, extracted core), met
   but with little margin. This is not mended yet: the I1 path has to follow a fast ramp as
   quickly as the I2 path.

Output bus coupling in the drawn quad
   In the first drawn gilbert the outp and outn collector tracks ran side by side in every
   column of the quad, and the extraction gave 151 fF between them, which turns into delay skew
   and feedthrough. Each quad row now shares one emitter net and each column one output, in
   groups that still give every device one common centroid; the coupling is 12 fF.

Diode current past the quad bases
   The first drawn gilbert placed the 12.6 ohm diode resistors on the far side from the DAC
   pins, so the diode current ran along the i1 and i2 buses past the quad bases. A
   capacitance-only extraction can't show that drop, so it was found by reading the layout. Both
   resistors now sit on the DAC side.

Tap cell bench ringing at fast
   The tapcell bench first read 16.6 GHz at fast, because the output ladder beyond the tap under
   test kept only the 2 um MIMs meant for the absent taps' quad loads and rang. Each of those
   nodes now carries a MIM in place of the absent tap (12.9 um, the extracted 252 fF).

Drawn DAC rules and matching
   Via pads on the top track of one routing channel and the bottom track of the next were
   0.12 um apart (M1.b); the channels are 0.2 um further apart. Moving the gate spines beside
   the array left tracks that ended short of a spine on their left, which LVS and the Metal2
   and Via2 end rules refused; every track now runs to its spine on either side.

Extracted netlists in the macro benches
   Magic returns every m unit and every finger as its own device, 173 MOS per gilbert and 250
   per dac (40 of them shorted dummies), against 12 and 82 instances in the schematics. The tap
   bench at slow took 598 to 689 s with the drawn gilbert alone. layout/fold.py folds parallel
   MOS units of equal size and nets into one device with m (the kit's mismatch scales with m),
   drops shorted dummies and keeps every npn13G2 separate. The first folded netlists made every
   transient step take about 40 Newton iterations: the power bench ran 221 s for 5 ns instead
   of 16 s, and the filter bench did not finish in 15 minutes. Removing capacitors one group at
   a time showed the cause in the 78 couplings under 1 fF between the quad, diode and sink nets
   and three floating metal pieces. These couplings are now grounded at both ends, which keeps
   each net's own capacitance, and the power bench runs in 24 s. Magic also writes the kit
   resistors without sw_et, which the schematics need for a clean operating point, so the fold
   gives them sw_et=1. The tap bench at slow then took 476 s and the filter bench 464 s, with
   both cells extracted (signoff sim, slow).

Supply detector output threshold
   In the CI run of commit 52a668d the reference bench missed ready at slow and slow_hot: after
   the reference came back, z had to climb to the inverter's threshold near vcc - Vtp with vcc
   only 60 to 70 mV above the trip, and bias_ok came more than 400 ns later. An inverter with its
   threshold near Vtn halved that delay, but in the next CI run (commit 96de021) it let bias_ok
   rise near 2.3 V on the 1 us ramp at fast, so ready came at 2.94 V with a bias error of 7.4%.
   The threshold is back near vcc - Vtp, and the reference bench runs to 2000 ns so that it
   sees ready at the slow corners. Both the slow recovery and the early rise on a fast ramp have
   one cause, the low gain of the current comparison near the trip, which is not mended yet.


Far-end echoes over the corners
   The first terminations were rsil, which reads 67 ohm at slow_hot: the echoes from both far
   ends notched tap 0's port transfer by 5.6 dB at 3 GHz. In rppd one value of 48.9 ohm for
   both ladders gave a delay ripple of 37.8 ps at slow_hot and 37.4 ps at fast on the schematic,
   but 40.8 ps and 34.1 ps once the ladder MIMs were reset from the extracted gilbert's pin load
   (252 fF a side, against 274 fF estimated) (signoff sim tap, extracted core). The kit moves
   MIM and rppd in opposite directions: at wcs the MIM is 10% up, so the line's impedance falls,
   and rppd is 10% up. The echo can therefore only be balanced between slow_hot and fast, not
   removed, and tap 0, with the longest round trips on both ladders, carries the worst ripple.
   An AC of both ladders with the tap loads as capacitors (1 to 6 GHz, 16 pairs of values at
   slow_hot and fast) put the balance at 45.5 ohm on the input ladder and 50.5 ohm on the
   output ladder; the tap bench then reads 36.9 ps at slow_hot and 35.3 ps at fast (signoff sim
   tap, extracted core), 3.1 ps under the 40 ps row. The output termination's 1.6 ohm more
   lowers the output common mode by about 2 mV.

Filter bench operating point at slow_hot
   With the rppd terminations and the extracted cells, the zero-code point of the filter bench's
   AC failed gmin stepping, source stepping and the transient fallback at slow_hot. From the tap
   bench's guesses (levels fitted to the corner) it converged there, but tap 0 at +31 then failed
   at the crossed corner of slow MOS with 3.465 V and 0 C. The AC now starts as the feedthrough
   bench does (below): the plain levels with the DAC latches set, gmin from 1e-11 in steps of
   100, and the fallback off.

Feedthrough operating points without the transient fallback
   The feedthrough bench found its operating points by a 300 ns transient alone. With the tap
   bench's settings every stepping failed in mismatch sample 1 at typical, with NaN from the
   resistors' thermal nodes in the first Newton steps. One sample's deck run by hand with each
   part of the guesses in turn showed the cause: the corner-fitted levels and the enable
   latches' guesses each stopped it, while the plain levels with the DAC latches set converged
   by dynamic gmin stepping in 20 s. From those, the full-scale point still failed in sample 19
   with gmin at 1e-10, and converged with 1e-11. signoff fails a run on any ngspice error, so a
   point can't be tried again inside the deck: one setting has to converge at the first try.
   The enable latches' guesses did the same harm in the tap bench: with them, 8 of its first 12
   points at slow failed every stepping on the extracted core, and the first of them converged
   by dynamic gmin stepping in 19 s without them. The tap and filter benches now set the DAC's
   latches alone.

Channel short of 5 dB at the slow corners
   filter_channel read 4.947 dB at slow and 4.841 dB at slow_hot: the channel's sigma is solved
   from an AC of the input port, which then carries 5.00 dB, but the transient record read less.
   Both ladders' input alone, without the taps, showed two errors in the stimulus and its model.
   The AC started at 100 MHz and the solver held the transfer below it with its phase, which put
   a false slow tail on the solved pulse, about 0.2 dB of summed cursors at slow_hot, where the
   far-end echo steepens the phase at low frequency. And the 10 ps straight lines of the PWL
   source low-pass the pattern by sinc^2, about 0.07 dB more. The AC now starts at 10 MHz (1000
   points to 50 GHz), the solver refuses a sweep that starts above its grid's first bin, and the
   PWL points carry the channel's spectrum divided by the lines' own. The schematic then read
   4.987 to 4.994 dB at the four corners (signoff sim filter).

Supply detector rising early on a 1 us ramp
   The crossed corners showed the early rise that the locked corners had only hinted at: after a
   1 us ramp to 3.465 V at ff MOS and HBTs with wcs passives and 85 C, ready came at vcc 3.14 V
   with a 4.3% bias error, and at fs, 85 C at vcc 3.00 V, under the trip (make crossed, startup
   bench, extracted core). The bias block alone on the same ramp showed the cause: z rose at
   vcc 2.53 V while kn, the gate of the 4 I1 copy, still sat at 0.2 V, charged from under a
   microampere across two 8 x 8 um gates, and the one-mirror I2 / 2 copy was already on. A 50 fF
   MIM from vcc to kn carries it up with the ramp. Without it bias_ok rose at 730 ns at ff with
   wcs passives and 786 ns at fs; with it at 1029 ns and 1279 ns, after the ramp, and at slow 19
   ns later than before (bias block alone, 1 us ramp). With 2 us and 5 us ramps kn keeps up
   without the MIM. The MIM passes no DC, so the trip is unchanged.
   The early rise had hidden the detector's slowness near its trip. In the next full run the
   startup bench at slow_hot saw no ready within the 300 ns that its ramp case left after the
   ramp's end: the detector sees 3.135 V about 200 ns after the ramp, and the sequencer needs
   170 ns more. The ramp case now runs to 600 ns past the ramp's end; ready comes 368 ns after it
   at slow_hot with a bias error of 0.070%, where the early rise had given 0.92% (signoff sim
   startup, extracted core). The slowness itself, from the comparison's 0.5 uA at the trip, is not
   mended.

Reference bench stopped at fast
   After the ladders were changed, the reference bench at fast stopped at 22 ns with a timestep
   too small in a quad HBT as the taps powered down; a maximum step of 1 ns and a second-order
   gear did not help, and 1 Tohm from every node to ground (3 pA at vcc) did (signoff sim
   reference, fast: 0.063% gain error at ready).

Crossed corners
   make crossed runs each block's shortest bench once, outside CI, at ss with 3.465 V and 0 C
   (slow_high), ff with 3.135 V and 85 C (fast_low), ff MOS and HBTs with wcs passives
   (fast_wcs, 3.465 V, 85 C), ss MOS and HBTs with bcs passives (slow_bcs, 3.135 V, 0 C), and sf
   and fs for the DAC and level shifters, with the drawn cells extracted; its record is "Crossed
   corners". The detector and headroom benches' rows name the locked corners' edges, so signoff
   marks them missed there; each crossed trip is read against the same corner's headroom. After
   the mends above:

   - compress: -0.030 to -0.053 dB, met.
   - vce: at most 1.4885 V at slow_high (the quad at release), 11.5 mV under 1.5 V; the detector's
     units stay far below it.
   - wake: ready 173 ns and a gain error of at most 0.071% at every crossed corner.
   - startup: bias error at most 0.022% and gain error at most 0.072%. Before the kn MIM ready
     came during the ramp with 4.30% bias error at fast_wcs and 1.48% at fs; ready now comes 374
     and 451 ns after the ramp's end at fast_low and fs, the detector's slowness at the supply
     floor, which stays listed.
   - detector against headroom (2 samples): slow_high 3.068 to 3.078 V against 3.017 V, fast_low
     3.028 to 3.049 V against 2.684 V, fast_wcs 2.997 to 3.017 V against 2.899 V, slow_bcs 3.088 to
     3.099 V against 2.850 V, sf 3.049 to 3.060 V against 2.908 V, fs 3.036 to 3.057 V against
     2.836 V. At slow_bcs 20 samples first reached 3.139 V, over the 3.135 V floor, which the 16 mV
     lower trip mended (3.062 to 3.122 V).
   - filter: 4.984 to 4.986 dB in and 0.14 to 0.20 dB out at fast_low, slow_bcs, sf and fs. At
     slow_high and fast_wcs the AC found every operating point and fitted the codes (0.30 and
     0.35 dB predicted), but the transient stopped 1 to 5 ns into the pattern with a timestep too
     small at tap 0's output probe. A 1 Tohm shunt, gmin 1e-11, a second-order gear and a 0.1 ns
     maximum step did not help; the same deck with trapezoidal integration ran through at
     fast_wcs, 4.996 dB in and 0.32 dB out (ngspice, by hand). The bench keeps gear, which every
     locked corner runs, and the two corners stay listed.

Tap model path with two real poles
   The first model path had two real poles, fitted to the magnitude of one tap's transfer from
   0.1 to 20 GHz. The poles ran off to 630 THz, because the tap driven from an ideal source rises
   1.3 dB by 10 GHz and 2.2 dB by 16 GHz (emitter degeneration's own capacitance). The path is
   now a second-order low-pass with a natural frequency and a quality factor, which reaches
   complex poles. At typical the fit gave 22.0 GHz and Q 1.22, within 0.13 dB of the transfer
   up to 10 GHz and 0.19 dB at 16 GHz (make fit, extracted tap).

Model fit operating point at slow_hot
   The fit deck's operating point at code 0 failed at slow_hot with the quad and follower
   guesses alone (gmin and source stepping both failed). The DAC's level-shifter latches now get
   guesses at the state that the code bits set, as in the macro benches, and every corner
   converges on the first try (signoff sim eye, all four corners).

Stale model card
   ngspice passes over a .model parameter that the compiled Verilog-A model does not know. A card
   written before the path changed ran with the new model's default natural frequency and
   quality factor and gave no warning. make eye now refuses a card whose parameters are not
   exactly the model's, and asks for make fit.

bias_ok in the sequencer bench
   The plan's model of the analog side let bias_ok follow bias_en after a settling delay. The
   sequencer holds bias_en low until its synchronised bias_ok is high, so with that model neither
   would ever rise. The bias block's detector runs from the always-on reference diodes and the
   supply divider, not from bias_en, so the bench's model does the same: bias_ok rises 40 ns after
   the reference current comes, 5 ns after a supply comparator with 20 mV of hysteresis trips, and
   falls 2 ns after either goes. A 60 mV ripple on the supply ramps makes it fall and rise 3 to 12
   times around the trip.

Sequencer bench's first run
   The first run counted 1812 failures on a correct RTL. In Icarus 13, $isunknown on a
   concatenation of variables returns 1 even when every bit is 0 or 1, so the bench tests the
   reduction XOR against X instead. The wake count was also read in the same step as the clock
   edge, before the state machine's update, and came out one edge late; the bench now records
   the edge at which ready rises.

Sequencer flow's floorplan
   At 30% utilization the core came out about 53 um wide, and the stock power grid stopped with
   PDN-0185, because its TopMetal2 straps need more width. The flow now sets a 65 x 65 um core in a
   100 x 100 um die. The kit's DRC deck then reports 15 items, all of them global density or fill
   coverage rules, which a 100 um block without fill cannot meet and which the chip's fill
   settles. The flow's violations count the detailed router's violations, the antenna nets and
   every other item of the kit's deck, and leave these out.

Degeneration fault inside its limit
   The planted fault degeneration_width widens the pair's degeneration resistor ten times in the
   schematic. Since the gilbert is drawn, the macro benches simulate its extraction, so the fault
   run stops on the mismatch between schematic and layout, and a resistor widened in place in the
   layout script shorts outn, i1 and i2 to the substrate. A third try drew the 40 um resistor in the
   free space left of the pair, where LVS matched (12 ohm for 120). The extracted macro then
   compressed by 0.81 dB at typical, 0.69 at slow, 0.64 at slow_hot and 0.92 dB at fast
   (signoff sim compress on a patched copy of commit 6831178), inside the 1 dB limit. The tail and
   followers keep the crest small enough that even 12 ohm passes, so the row can't catch this slip
   and the fault stays a listed miss.

Density of the bare sequencer block
   The kit's DRC deck reports 15 global density and fill coverage items on the flow's 100 x 100 um
   sequencer. The kit's filler script (filler.py) run on the flow's final GDS in KLayout's batch
   mode (-zz) added no shapes, and the deck read the same 15 items. With a hidden view (-z,
   offscreen) its Metal fill waited at a modal dialog until it was stopped after 5 minutes. The
   items are left to the chip's fill and listed.

Flow under a parallel make
   Once make test ran the three sign-off configurations with -j 3, the flow bench failed at its
   floorplan step: the stock flow's make took the caller's jobserver from MAKEFLAGS, ran its
   steps in parallel and found no rule for an .sdc that another step had yet to write. flow/run.sh
   now clears the calling make's flags before it starts the stock flow.

Falls of en on the falling clock edge
   The first run of the sweep of falls counted 10 failures on a correct RTL, all with en dropped
   3.2 ns after a rising edge. The level check ran on the falling edge in the same time step as
   the fall and saw ready before the clear. The check now waits 10 ps after the falling edge.

Short pulses on the netlist
   On the synthesised netlist with the slow delays, 68 drops in the ready stage read ready a few
   edges after the release. A 0.5 ns pulse had ended before the clear reached the outputs
   (about 1.2 ns), so the wait for the new rise found the old ready still high. The bench now
   waits until the outputs must be low before it waits for ready.

Delays for the glitch run
   The kit's cell models carry zero delays, so the glitch run annotates delays that OpenSTA
   writes from the Liberty corners. Three things stood in the way. Icarus 13 with -gspecify
   stops with "ifnone with an edge-sensitive path is not supported" on the kit's cell models, so
   the bench writes a copy into its run folder without those paths. Icarus' SDF reader rejects
   the COND paths, the header's min::max triples and the interconnect entries, so the bench keeps
   only the plain IOPATH lines (written with -include_typ). OpenSTA writes 0 ns for every
   flip-flop clear arc unless sta_preset_clear_arcs_enabled is set, which hid the clear path
   (1.16 ns at slow, 0.49 ns at fast from a fall to every output low). OpenROAD's read_verilog
   also needs the kit's LEF files before link_design.

Glitch run on the former state machine
   The glitch run was tried on the netlist of the former binary-coded state machine, in which
   bias_en is an OR of the two state bits. It counted no glitch at either corner, because the
   bit that falls leads the bit that rises by 31 ps at slow and 14 ps at fast, and the OR gate
   (0.16 to 0.23 ns at slow) swallows a pulse that much shorter than its own delay.
   A test RTL whose ready was ORed with a parity check of the count showed 3446 pulses of
   0.20 ns at slow and 0.09 ns at fast in the same run and none in the RTL run. The run sees
   pulses wider than a gate's delay only.

Deck path in the DRC report
   The first flow report on the new rule names stopped because the DRC database names the deck
   by its full path in the flow's platform, not by its file name. The report now compares the
   path when it is absolute and reads that deck's rule names.

Model path that missed the tap's delay
   The second-order low-pass, fitted to the magnitude of the tap's transfer alone, put 6.0 ps of
   group delay at 1 GHz where the extracted tap has 1.2 ps (typical, signoff sim eye before the
   change). The row compared only tap 2's peak height, each pulse at its own peak, so a pulse 50 ps
   late read 0.00003% (Design review of the architecture, third round, T10). The tap's gain rises
   2.4 dB by 18 GHz while its delay grows only from 1.2 to 7.5 ps, which a pair of poles can't
   give. The path now has a zero and a first-order all-pass behind the low-pass, and the fit takes
   the gain and the group delay from 0.1 to 20 GHz. The fitted path's delay is within 0.01 ps of
   the tap's at 1, 5 and 10 GHz at typical and within 0.07 ps at slow (signoff sim eye, extracted
   tap). Below 1 GHz the tap's delay climbs to 10 ps at 100 MHz with under 0.4 degrees of phase, so
   the fit counts a delay error as the phase that it makes at its frequency. The row now compares
   all four taps at the transistors' peak. With the typical card's delay raised by 25 ps the four
   taps read 8.0 to 8.7% (the bench's model deck run by hand against its transistor responses).

All-pass in OpenVAF
   The all-pass was first written as twice a first-order low-pass of its input less the input,
   on one internal node. OpenVAF compiled it with the right operating point and transient, but
   its AC transfer lost the path's gain (0.05 uS against 10.9 mS at 100 MHz in a one-tap deck).
   Written as one equation on its own node, (1 + s tau / 2) v_x = (1 - s tau / 2) y, the AC
   transfer is within 1e-8 of the path's equations.

Filter transient stalled at tap 0's probe
   On a Gaussian channel of 3 dB at the input, with its fitted codes (-4, 31, -7, -1), the filter
   bench's transient at typical stopped at 315.0 ns, 15 ns into the pattern, with a timestep too
   small (1.25e-21 s) at tap 0's negative output probe (v.xdut.vtap0n#branch). The crossed corners
   slow_high and fast_wcs had stopped at the same probe on the 5 dB channel. The run's own deck,
   run again by hand, stopped at the same point with 100 Newton iterations a step in place of 10.
   No part of tap 0 was near a limit there. Over the pattern its quad kept 0.41 to 0.44 V and its
   pair 0.16 to 0.28 V of base-collector reverse bias, its followers kept at least 0.94 V
   collector-emitter, and the degeneration resistor's thermal node rose by 0.08 K. The same deck
   ran through with the Sparse solver in place of KLU (12.1 CPU-minutes for the transient), with
   the eight probes left out (8.3 CPU-minutes with KLU), and with only its maximum step raised
   from 1 ns to 2 ms. The stop therefore follows the history of steps rather than one state of the
   circuit, and the probe is where it shows. ngspice accepts a node voltage within 0.1% of its
   value, 3 mV on the output ladder, but a branch current within 0.1% of the current, 2.8 uA at
   tap 0. The 250 fF or so on the probe's nodes turns about 7 uV into 2.8 uA at a 0.6 ps step and
   1 uV at 0.1 ps, so once the first step after a pattern breakpoint had failed, each shorter
   retry made the probe's test stricter. The filter bench reads no tap current, and its transient
   now sets tap_probes=0, which leaves the probes out of the macro and ties each tap output to its
   ladder node. Every other bench keeps them, in the same place in the netlist. The 3 dB case then
   read 2.984 dB in and 0.158 dB out, slow_high 4.992 dB and 0.215 dB, fast_wcs 4.992 dB and 0.348
   dB, and the 5 dB channel at typical 4.986 dB and 0.181 dB (signoff sim, extracted core). make
   robust ran 7 of its 8 runs through before the change and all 8 after it (record "Filter bench
   over channels and code sets"). Its random code set (28, 8, 12, 25) closes the eye on the 3 dB
   channel, which the bench prints as an ISI of inf.

Sign-off run time
   The CI run of commit b4805e0 took 48.4 minutes and 314 CPU-minutes on 8 cores, and its tap
   runs took 858 to 1119 s against their 20-minute time-out. In a sign-off run of the same commit
   on this machine beside other work (signoff run signoff/puctapline.toml, every ngspice run
   timed by /usr/bin/time), all four tap runs passed the time-out and the run ended SIGNOFF FAIL.
   Six things took the time. Every operating point began with a plain Newton pass that failed
   after its 100 iterations, before gmin stepping started again from zero, so a tap point took
   13.7 s where 8.6 s suffice. The decks now skip that pass (optran's first entry 0), which gave
   the same responses to the last digit in the tap bench and in two feedthrough samples. The
   bench clock was a pulse source, and after each of its four corners a period ngspice cut the
   step tenfold, so the clock alone set the step in the wake, startup and reference benches and
   in the filter bench's wake (3063 steps in 600 ns of the wake bench). It now comes from a
   digital oscillator through a bridge with the same 50 ps ramps, whose corners only clip the
   step (1542 steps). The compress bench ran a 20 mVppd transient for its small-signal gain,
   which an AC point now gives, and reads its 400 mVppd transient over the third nanosecond
   (0.0004 dB from the fourth). The vce bench's 1 and 5 GHz runs and the detector bench took
   smaller steps than their waveforms need, the reference bench ran to 2000 ns with its
   reference returning at 600 ns, and the tap bench solved its all-+31 point four times.

   The table gives the CPU-minutes of each bench's ngspice runs, summed over its corners and
   samples, before (that sign-off run; the tap bench from one signoff sim a corner, 693 to 915 s)
   and in the CI run of commit cff8df9, with the longest single run of the latter. That CI run on
   a clean clone took 29.5 minutes and 192.6 CPU-minutes (user and system time of .ci/run) on
   8 cores, every row at every corner it names and 20 mismatch samples included.

   ===========================  =====  ======  =====  =====  =========
   Bench                        Runs   Before  Runs   After  Longest
   ===========================  =====  ======  =====  =====  =========
   tap                          4      54.0    4      35.3   11.7 min
   filter (AC and transient)    8      42.4    8      34.7   7.2 min
   vce                          4      30.0    4      21.4   5.6 min
   startup                      4      29.7    4      15.5   3.9 min
   reference                    4      29.3    4      12.2   3.2 min
   feedthrough                  20     15.3    20     10.0   0.6 min
   compress                     4      13.9    4      6.8    2.6 min
   detector                     80     14.3    80     5.7    0.2 min
   wake                         4      11.5    4      6.5    1.8 min
   stability                    8      9.3     8      6.7    1.0 min
   eye                          16     6.6     16     6.1    1.8 min
   headroom                     4      4.3     4      3.3    1.1 min
   power, powerdown             5      1.8     5      1.4    0.3 min
   fault reference_diode_units  4      13.6    4      6.1    2.0 min
   fault reference_copy_half    16     6.9     16     6.4    1.7 min
   dac (dacwake)                4      4.3     4      3.7    1.6 min
   gilbert (tapcell)            4      1.5     4      1.3    0.8 min
   all ngspice runs                    288.7          182.8
   ===========================  =====  ======  =====  =====  =========

   The rest of the run is the build, pytest, the flow and the Icarus benches, about 10
   CPU-minutes. The tap bench's runs at fast and slow_hot still take over ten minutes, because
   each of its 38 operating points takes 500 to 1000 Newton iterations of gmin stepping; gmin
   steps of at most 25 iterations growing up to 300 times cut fast to 396 CPU-s but left slow_hot
   at 597 CPU-s, so they were not taken, and the pending list holds the case.

   The CI run of commit 6203e9f on a clean clone took 24.8 minutes and 160.4 CPU-minutes on
   8 cores, with its four tap runs at 390 to 585 s, against 46.0 minutes and 300.6 CPU-minutes
   for commit ddb23f9, whose benches differ only in the vce_ac bench's 1 GHz release run. The two
   ran on different machines; which part of the difference the machine makes was not measured.

Mismatch samples moved by the filter's conditional probes
   Once spice/filter.sp chose its tap probes with .if and .else, every feedthrough sample read
   another value at the same seed (sample 1 -36.78 dB against -36.88 dB, the worst of 20 now
   -31.07 dB at sample 18 against -31.53 dB at sample 13). The same deck with the branches written
   out as before gives the former -36.88 dB, so ngspice draws mismatch for the elements of the
   branch that it leaves out, or in another order. The samples are still fixed by their seeds; they
   are a new draw of the same distribution, and the row reads them as such.

Headroom read under a ramping supply
   A first headroom bench ran the 400 mVppd, 1 GHz tone while vcc fell from 3.135 V, and read
   each cycle's gain against the cycle's mean supply. At typical (schematic) the gain dipped 0.6%
   at 10 mV a cycle and 1.1% at 20 mV a cycle, and on the way back up it read 2 to 12% high: the
   weak diode's node, at 7.8 uA behind about 1 pF, lags the supply by a few nanoseconds, so the
   reading grew with the ramp rate. The bench now takes the tone's gain from DC points at five
   phases of the swing, 0 to pi, at every supply point (one nested sweep), which is exact for a
   tap far inside its bandwidth. Four separate sweeps took 161 s at slow; the nested sweep, which
   starts once, took 92 s. The edge at slow reads 3.017 V either way.

DAC stubs next to the wide spines
   The 0.7 um Metal3 spines that carry i1, i2 and gnd failed the kit's rule M3.e: Metal3 beside a
   line wider than 0.195 um over more than 1 um of parallel run needs 0.24 um of space, not 0.21.
   The tracks beside the spines are now 0.24 um away.

DAC map check against the planted fault
   layout/dac.py now refuses a source map whose group counts or centroids are off, before it
   draws. The planted fault dac_bit4_short types one bit-4 unit as fixed, so the script stops on
   it, and signoff counts a build that fails as no catch. The fault is now a command (the GDS
   build) that must print the script's refusal.

Current-density trace
   The first cut of layout/currents.py read a 1.000 um wire as 1.002 um, because the margin of its
   width test was added to the measured width instead of subtracted; the margin is now 0.2 nm and
   subtracted. The ep tail track first took the pair emitters' own Metal2 plates as its bus; the
   bus is now the shape that holds the pin label, or a shape one via level from it. Stacked-via
   pads joined cuts far apart along a contact column, and arrays split across the search grid
   went uncounted; a pad now joins only cuts that overlap in plan and their stacked neighbours.

Redrawn gilbert against the rule deck
   The first redraw for current density failed DRC in five places. Two-cut Via4 on the 0.6 um
   input risers broke M5.c and V4.c1, so the risers keep one cut. A two-row Via3 at the end of a
   quad emitter track broke V3.c1, so the tracks now run on past the bus. The ground rail's own
   Via1 row overlapped the ground stacks (V1.b); the stacks now carry the rail. The emitter Via2
   array was centred on a half grid and snapped to 0.195 um cuts (V2.a); it is centred on the
   unit. The TopVia1 pair sat in a Metal5 pad sized for Via4, 0.29 um from the TopMetal1 edge
   (TV1.c, TV1.d); it has its own 1.46 um pad, and the strap starts 0.5 um below the rail. The
   1.5 um tail tracks need 0.24 um of space to their neighbours (M2.e), so the sink row's tracks
   were spaced again and its upper shield moved over the gate bar.

Differential nets of the redrawn gilbert
   The first mirrored drawing still left outp and outn 4% apart in capacitance to ground, ea and eb
   2.4% and i1 and i2 1.6%, because both edge columns of the quad were outp, both edge rows ea, and
   the base capacitor's Metal5 bottom plate was on i2. The quad's columns now run PPNNNNPPNNPPPPNN
   and its rows ABBABAAB, which keep every device's centroid and mirror both pairs (0.55% and
   0.73%), and the base capacitor is two halves with their plates swapped (0.08%). The inp and inn
   bars first ran 0.4 um apart with 7.5 fF between them; they are 1.2 um apart between ground
   shields.

Tap cell bench without an operating point
   On the redrawn cell the tapcell bench found no operating point at slow_hot for codes +31 and
   -31 (a singular matrix at a follower emitter, then NaN in the HBT's temperature limiter), and
   with the degeneration slip none at fast for code 0. The starting guesses on the quad bases and
   emitters, which suited the former drawing, were taken out; the guesses at the follower and pair
   emitters alone found every point at every corner, with and without the slip.

Tail tracks at the current-density limit
   The current-density trace charges the whole 3 mA tail to the track at each of its sources, and
   a 1.0 um Metal2 track carries 2 mA. The ep and en tracks are 1.5 um, which carries exactly
   3 mA. Between the pair's two drops the track carries less, because the 30 sink units sit on
   both sides of each drop.

vti and vec in power-down
   vec hung from vcc through 75 ohm and vti from vec through 293 ohm, so both rose to vcc once the
   followers and the 0.5 mA vti sink turned off, and an AC-coupled line side would carry that
   0.9 V step into the followers at release. A 2 uA replica (eight reference units in series,
   through rppd scaled from the vec and vti resistors) now holds both levels through PMOS ties
   while the taps are off, and PMOS switches in series with the vec and vti resistors open with the
   taps. A single narrow device copied 2.99 uA for 2.08 uA and moved 10% over the corners, hence
   the eight units. The 293 ohm from vec first tied vti to vec and shorted the replica; its own
   switch opens it. With the switch gate on an 8 um inverter, vec reached 3.03 V at power-down
   entry against 2.585 V; the gate's pull-up now shares the latch that drives tenb, and 60 pF on
   vec with 20 pF on the replica leave a jump of about 0.13 V at typical. A three-stage driver on
   the latch output broke the operating point at slow (3.465 V) and was taken out.

Switches that closed with tenb at release
   The followers draw their current 5 to 9 ns after tenb falls, so switches that closed with tenb
   first took vec to 3.28 V, and the follower V_CE reached 1.576 V with the AC-coupled driver at
   slow. A weak pull-down on the switch gate, the vti sink following that gate, and a weak tenb
   pull-down close them over some nanoseconds: 1.4895 V with the AC-coupled driver, 1.479 V with the
   DC-coupled one in the release run (schematic, slow at 3.465 V).

Bench reference from a PMOS mirror
   An ideal 100 uA into the bench's PMOS mirror drove the mirror gate to NaN during gmin stepping.
   The mirror is fed by a sink with 0.2 V of compliance, with starting guesses on its gate.

Supply detector slimmed, and its spread
   At half its currents the detector's trip spread over 3.037 to 3.163 V in 20 samples at slow,
   past 3.135 V. With mirrors at full width and twice the length it held every window but let
   bias_ok rise at 2.30 V during the 1 us supply ramp at slow. It went back to its first-cut
   currents. The new devices in the bias block then drew new mismatch samples for it, and at slow
   one read 3.149 V (3.043 to 3.149 V, 26 mV sigma), while the taps' headroom edge at 400 mVppd
   read 3.030 V on the extracted core. Variants at slow, 20 samples each: the divider at four
   times the area kept 25 mV; 64 and 8 comparator units instead of 32 and 4 gave 19 to 20 mV, and
   with RDA at 392 um the trip sits at 3.046 to 3.119 V at slow. The doubled units slow the
   detector near its trip: after the 1 us supply ramp at slow_hot, ready comes 726 ns after the
   ramp's end against 368 ns, so the startup bench's ramp case now runs to 2.2 us. Doubling the
   comparator's current as well restored the speed, but its detector runs stopped on a timestep
   too small in 2 of 80 samples, and so did a halved divider; the comparator's units at 8 to 16 nA
   each sit near the self-heating model's zero-current trap. With self-heating off in those units
   the trips at slow_hot moved 30 mV up. None of these was taken. With the default reltol one
   typical sample of the chosen detector stopped on a timestep too small 2 mV before its trip,
   which reltol=1e-4 in the detector bench cured without moving the other trips.

Operating points after the vti and vec replica
   With the replica, its switches and the bench's PMOS reference mirror, a sign-off run on a clean
   clone found no operating point in 12 of 20 feedthrough samples, at compress and vce at fast, at
   stability at typical and 0 C, at tap at slow and slow_hot, and in the tapcell bench at typical.
   The macro fixture's starting guesses at the tap enable's latch and at the vec and vti switch
   gates were the cause in the macro benches: without them feedthrough samples 1 to 3, compress
   and vce at fast, and stability at typical all solved (signoff sim). The tapcell bench, which
   has no such guesses, still failed at typical; guesses at the latch fixed typical and broke slow
   and fast, and neither gmin steps, source steps, a wider gmin nor a transient start held every
   corner. A shunt of 100 Gohm from every node to ground (rshunt=1e11 in the gilbert
   configuration) solved all four corners; it adds about 10 pA a volt to each node.

   The CI run of commit 72afd55 on a clean clone still found no operating point in feedthrough
   sample 13 (a singular matrix at the bias block's okb node) and at point 10 of the tap bench at
   slow_hot, so the feedthrough and tap rows have no value there and that run does not sign off.
   The eye command's tap fit also failed at slow_hot, at its zero-weight point.

   Each failing deck was run alone with one setting changed at a time, on a set of fourteen hard
   cases: feedthrough samples 1, 3, 6, 7, 8 and 13 at typical, both points of the tap fit at
   slow_hot, and tap bench points 10 and 11 at typical, 10 and 26 at slow_hot and 11 and 34 at
   fast (one-point decks). Guesses at the tap enable's latch, the switch gates or the replica, the
   Sparse solver, a transient start, reltol 1e-4 and gmin from 1e-12 to 1e-10 each solved some of
   them and broke others. The failing logs name singular matrices at changing nodes (the
   detector's okb, DAC and tail nodes, HBT emitters) and print the HBT model's "temperature
   limiting function received NaN"; self-heating off in any one group of the tap cell's HBTs also
   let the tap fit converge, so no single device was the cause. A near-singular matrix fits what
   was seen: okb, for one, is reached only by MOS gates and two devices that can both be off in a
   Newton step. A shunt from every node to ground (ngspice's rshunt) solved the most: 1 nS with
   gmin 1e-11 in steps of 100 solved all fourteen, and every point of the tap bench at the four
   corners. Over all 20 feedthrough samples it still missed samples 12 and 14, gmin 1e-12 with
   1 nS missed sample 19, gmin 1e-11 with 2 nS samples 1, 10 and 18, and gmin 1e-12 with 0.5 nS
   solved all 20. The tapcell bench kept its 10 pS shunt with gmin steps of 100, which solved the
   cell and the slipped cell of the degeneration fault at every corner, while 1 nS failed the cell
   at slow. A shunt of 1 nS adds about 3 nA to a node at 3 V: 0.3% of the 1.1 uA bleed reference,
   but a tenth of the detector's 28 nA hold-down sink on z, which in these benches sits near vcc,
   far above the trip (the detector's rows come from its own bench, without a shunt). It is set
   only in the decks that take
   operating points and AC: tap, feedthrough, tapcell, the tap fit, the filter bench's AC and the
   eye command's transistor responses. The supply-current benches run without it, because over
   the macro's few thousand nodes it would add microamps to the power-down figure. Which setting
   solves which sample is chance: a change to the circuit can leave another operating point
   unsolved, and the setting has to be chosen again over every sample and corner.

   The tap bench's points take 17 to 26 s each (638 to 1001 CPU-s a corner), against about 10 s
   before the replica and the larger detector. Changing the codes at the weight pins' sources
   without a reset would save the deck's reading and the solver's set-up, some 6 s a point, but
   the starting guesses then stay at code 0, and the first point with taps at +31 found no
   operating point at typical.

Followers over 1.5 V at release with the AC-coupled driver
   The vce_ac bench's second run releases the macro as the sequencer does, with 400 mVppd at
   1 GHz through the AC-coupled driver and the taps at +31, -31, +31, -31. At slow with vcc at
   3.465 V a tap 0 follower reached 1.520 V about 27 ns after tap_en rose (signoff sim vce_ac,
   extracted core). The switch gate falls from the tap enable's latch while the tails' common
   gate is still charging from its 100 uA reference, so vec rose from 2.80 to 3.10 V with the
   followers still off. When the inverter on that gate closed the vti sink's drain switch, the
   switch charged the sink's cascode node from vti, which fell from 2.59 to 2.44 V in 2 ns, and
   the AC-coupled line side followed by half. The first run's 100 MHz troughs straddle the 4 ns
   excursion (1.489 V).

   A pull-down on the switch gate made of three tail units per tap, each on that tap's ibt pin
   (its sink gate once ten has closed XMON), closes the switches as the sink current comes up.
   With the vti sink switched at its mirror's gate, the followers stayed at 1.25 to 1.27 V over
   the 100 MHz run with tap_en moved from 184 to 191 ns (1.48 to 1.50 V before), and the release
   run read 1.476 V, at a quad. The sign-off run of commit 5b90b95 (extracted core) met every wake,
   start-up and V_CE row at the corners it runs them at. It is not in the circuit, because the same run found no
   operating point at one tap bench point at typical, in 3 of 20 feedthrough samples and in one
   fault copy's compress run. Each variant below left other points unsolved, or missed a row, and
   none of them was taken:

   - Enable on the latch output at 20 um: the tails came up about 1 ns later.
   - Sink held until the switch gate is low: start-up bias error 0.68 to 0.87% at slow_hot.
   - Sink on tenb with one or two sense units a tap: with the DC-coupled driver vti fell with the
     sink before its switch closed, and a pair reached 1.489 V (two units) and 1.726 V (one unit)
     at slow_hot.
   - Two inverters holding the sink: no operating point in the vce and vce_ac runs at slow.
   - vti switch on its own inverter from ten: no operating point in the wake run at slow_hot.
   - The former pull-down kept beside the sense units at 0.45 or 2 um length, a 0.5 x 10 um
     pull-down on ten, the sense units' enable on the latch output, and the sense units behind a
     switch that opens once the gate is low: each left the tap bench's points at one or two
     corners, and one to three feedthrough samples, without an operating point.
   - Feedthrough deck with gmin 1e-11 or 1e-12, shunts of 0.5 to 2 nS, gminfactor 10 or 100, or
     the Sparse solver: one to four of the 20 samples without an operating point each time.

   A new MOS instance placed before the supply detector in spice/bias.sp also shifts the mismatch
   draws of every device after it: with the sense units among the switch gates, slow sample 20 of
   the detector tripped at 3.034 V, under the window's 3.038 V edge. Placed after the detector,
   they left its draws as before.

   Taken: vec's hold capacitor XCVEC from 60 to 120 pF. It changes no operating point, since a
   capacitor is open at DC and the vcc-to-vec entries were in the matrix already. vec charges
   at the switch current over that capacitance, so its rise before the tails conduct fell from
   0.31 to 0.24 V. Runs of the vce_ac deck (schematic bias, extracted core, slow at 3.465 V):
   the followers read 1.520 V at 60 pF, 1.487 V at 100 pF, 1.467 V at 120 pF and 1.439 V at
   150 pF at release, and the release run's largest V_CE is then the quad's, 1.476 V; with
   tap_en held off 177 ns instead of 92 ns the followers read 1.466 V at 120 pF. The wake
   bench's gain error at ready at slow_hot grew with the capacitance as vec settles slower:
   0.125%, 0.210%, 0.251% and 0.300% at 60, 100, 120 and 150 pF. The startup bench at slow_hot
   read a bias error of 0.247% and a gain error of 0.234% at 60 pF, and 0.511% and 0.580% at
   120 pF, against 1%; the reason was not looked into. A 10 or 30 pF capacitor from
   the switch gate to vec, meant to slow the switch as vec rises, raised the release run to
   1.583 and 1.958 V, as the gate's pull-up kicked vec at power-down entry.

Quad V_CE at release against the tone's phase
   With every tap at +31 the quad's widest V_CE comes at the first crests on which the pair
   switches fully while its tails come up: one pair side carries both tails, and the output on
   the other side carries no current yet. It is about the weak diode's V_BE (0.70 V) plus the
   quad's V_BE at that current (0.80 V). The 100 MHz tone samples it at one phase. The vce_ac
   deck's first run with tap_en moved from 184 to 191 ns in 1 ns steps gave 1.480 to 1.502 V at
   slow with vcc at 3.465 V (extracted core), and 1.489 V at the bench's own 187 ns. The sequencer's
   release with a 1 GHz tone and every tap at +31 read 1.483 V at the quad. No row holds the
   quad's widest V_CE over the phase, and the pending list carries it.
