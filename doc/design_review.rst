Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later
from the specification and the plan alone. Each finding below was reproduced by recomputation or
simulation, and the plan or the circuit was changed; no requirement was eased. The last column
names the bench or test that keeps the case covered.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 3.465 V and 0 C (wcs) a follower with its collector at vcc - 0.4 V sees 1.51 V
       collector-emitter at the input trough, over the 1.5 V limit.
     - high
     - Follower collectors on vec = vcc - 0.6 V, followers Nx = 2, tails sized for 0.33 V at
       the trough.
     - vce bench at every corner with vdd = 3.465 V; compress at slow
   * - R2
     - In power-down every HBT sat at zero current, which stalls the self-heating model.
     - high
     - A power-down bleed on every HBT branch (hv NMOS switched by the tap enable, under 1 uA)
       and a trickle in each DAC output. The operating point in power-down still does not
       converge in ngspice, so the benches enter power-down from a running state or by powering
       up into it, and check the power-down state (supply current, vti at vcc) before a release.
     - wake, startup, filter and vce benches; powerdown at 85 C
   * - R3
     - The weak quad base at code 31 slews on Isum/64 alone; decoupled to a rail it misses the
       tap window.
     - high
     - A MIM across the two quad bases, and the DACs start with bias_en.
     - wake bench at every corner with taps at +31 and -31
   * - R4
     - ready followed the cycle count alone, so it rose during a supply ramp and with no
       reference current.
     - medium
     - bias_ok (reference present and vcc above the detector threshold), synchronised in the
       sequencer; tap_en and ready wait for it and fall with it.
     - startup bench: vcc ramp and reference-absent cases
   * - R5
     - The benches' CPU time exceeded the CI budget.
     - high
     - Runs budgeted by count: one operating point per AC point, klu, the filter's pattern
       sampled every 5 ps, the wake at coarse steps, faults aimed at compress.
     - CI log of the whole run
   * - R6
     - The output tap node carries the quad collectors (275 fF a side at slow, wiring
       estimate included), more than its 250 fF share.
     - medium
     - Each tap node keeps a smallest MIM and its excess comes off the neighbouring mid nodes,
       from the gilbert's pin load at slow (make size).
     - tap bench; make size
   * - R7
     - A channel set for 5.0 dB of ISI in Python reads 6 to 9 dB at the filter pins, because
       of the ladder's loss and end elements.
     - high
     - The channel's sigma is solved at each corner from an AC of the input port, and
       isi_in_db is read from the same transient as isi_db.
     - filter bench; tests/test_channel.py
   * - R8
     - Bandwidth taken port to port fails even for an ideal tap.
     - high
     - bandwidth_ghz is the tap's own transfer, tap node voltage to tap output current.
     - tap bench
   * - C1
     - With en high during a 1 us vcc ramp, a bias_ok that senses only the reference current
       lets ready rise near 1.5 V, before the taps have headroom.
     - high
     - bias_ok also needs vcc above a detector threshold below 3.135 V; the startup bench
       fails when ready rises before every tap gain is within 1% of final.
     - startup bench, ramp case (gain_error_pct)
   * - C2
     - In power-down vti and vec had no defined level; with vti held at vcc - 0.9 V and vec at
       vcc a follower sees 1.55 V.
     - high
     - Both vti and vec rise to vcc in power-down. The first vce run showed the case (a follower
       at 1.56 V just after tap enable, because vti fell before vec); vti now hangs 0.15 V under
       vec, so a follower sees vec - vti plus one V_BE at every moment.
     - vce bench: power-down entry, release and entry again at 3.465 V
   * - C3
     - A reference that arrives after en got no bias settling time before tap_en.
     - medium
     - The sequencer leaves OFF only when the synchronised bias_ok is high, so N_BIAS cycles
       always run with the reference present; the wake stays under 200 ns.
     - reference bench (own rows late_reference_gain and no_reference_ready)

Second round
------------

The first-cut circuit was read again from the netlists and waveforms of a full sign-off run on
the schematic, together with the plan for the drawn core, the model and the logic. Each finding
was reproduced by recomputation or a short run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The far-end terminations were rsil, which reads 67 ohm at slow_hot (wcs, 85 C). The two
       far-end echoes then notched tap 0's port transfer by 5.6 dB at 3 GHz, and its group delay
       swung from 2.7 to 102 ps between 0.5 and 6 GHz. The output ladder's far-end node also
       carried all of tap 3's quad collectors.
     - high
     - Terminations in rppd on both ladders, and one more half section beyond tap 3 on the
       output ladder. The kit moves MIM and rppd in opposite directions over the corners, so the
       echoes can only be balanced: 45.5 ohm on the input ladder and 50.5 ohm on the output
       ladder give the worst tap 36.9 ps of delay ripple at slow_hot and 35.3 ps at fast (signoff
       sim tap, extracted core).
     - tap bench, own row tap_ripple (ripple_ps at most 40 ps, every corner)
   * - E2
     - CI time: the whole run took 30.6 minutes and 213 CPU-minutes on 8 cores before any drawn
       cell, model, flow or further fault was added.
     - high
     - See D1. Each bench's CPU time is read from the CI log.
     - CI log of each landing
   * - E3
     - The feedthrough bench found its operating point through ngspice's transient fallback in
       every mismatch sample, so the AC that gives the figure could start from an unsettled
       node.
     - medium
     - The bench finds each operating point by gmin stepping with the fallback off, from the
       plain starting guesses with the DAC latches set and gmin at 1e-11 in steps of 100. All
       20 samples converge at both points (worst -31.5 dB, signoff sim feedthrough, extracted
       core). A failed point writes nothing, and the post stops on it.
     - feedthrough bench, row feedthrough (20 samples)
   * - E4
     - The largest V_CE was 1.489 V against 1.5 V (quad at release, slow, 3.465 V), 11 mV of
       margin before crossed corners and drawn collector wiring.
     - medium
     - Not met at release. At the vce bench's phase of the input the quad reads 1.488 V at slow
       and 3.465 V on the extracted core, and at the crossed corners 1.4885 V at ss, wcs, 0 C and
       1.4884 V with bcs passives (the record of make crossed, "Crossed corners"). With the input
       near a crest as the tails come up it passes 1.5 V with either driver (1.502 V in the
       vce_ac deck's phase sweep); open in the pending list as quad_release_phase.
     - vce bench at every corner on the extracted core; make crossed, run once outside CI
   * - E5
     - filter_channel read 4.947 dB at slow and 4.841 dB at slow_hot against 4.95 to 5.05 dB.
     - high
     - The cause was the stimulus and its model, not the circuit. The AC that the channel is
       solved from started at 100 MHz, and the transfer held below it with its phase put a false
       slow tail on the solved pulse (about 0.2 dB at slow_hot); the PWL source's straight lines
       low-passed the pattern by another 0.07 dB. The AC starts at 10 MHz, the solver refuses a
       sweep that starts above its first bin, and the PWL points carry the channel's spectrum
       divided by the lines' own. The row reads 4.993 dB at slow_hot (signoff sim filter,
       extracted core).
     - filter bench at every corner, row filter_channel; tests of the channel solver and the
       stimulus
   * - E6
     - The vce bench saved only the taps' nets, so the supply detector's npn13G2 units in bias
       were never held to 1.5 V.
     - medium
     - The vce bench saves the detector's collector and emitter nets, which every unit of each
       side shares, and adds a run of a 1 us supply ramp from zero with the enables high, so that
       operation at 1 and 5 GHz, power-down entry and release, and power-up are all read. The
       detector's units stay under 0.98 V at 3.465 V (signoff sim vce, schematic).
     - vce bench, row vce, every corner and the crossed corners
   * - D1
     - An extracted netlist returns every m unit and every finger as its own device: 173 MOS
       per gilbert and 250 per dac against 12 and 82 instances, so the macro's tap and filter
       runs would pass the 10-minute cap.
     - high
     - The macro benches simulate the extracted netlists with parallel MOS units of equal size
       and nets folded into one device with m (layout/fold.py, signoff's extracted key), and
       every npn13G2 kept separate. The drawn cells are signed off on Magic's own extraction in
       their own configurations.
     - CI log; tap bench at slow (476 s with both cells extracted)
   * - D2
     - The supply detector's single Nx = 8 comparator device drew one 10% area error, about
       83 mV of trip spread at vcc, and its trip (2.86 to 2.93 V) sat under the lowest supply
       at which the taps keep their gain at three corners.
     - high
     - The comparator is 32 and 4 separate units compared at an 8:1 current ratio, with wide
       resistors and longer mirrors. Its trip is centred between the slow corner's headroom and
       the 3.135 V floor at slow MOS with fast passives: over 20 samples 3.037 to 3.105 V at slow,
       3.017 to 3.082 V at typical, 3.032 to 3.100 V at slow_hot and 3.001 to 3.068 V at fast,
       against headroom edges of 3.017, 2.888, 2.964 and 2.684 V (signoff run, extracted core).
       A MIM from vcc to the 4 I1 copy's gate stops the early rise on a 1 us ramp.
     - detector bench (20 samples at each corner) and headroom bench, own rows
       detector_window_* and headroom_*; startup bench; make crossed
   * - D3
     - LVS could not match the plan's Nx = 2 devices to the kit's single-emitter cell, and
       shorted dummies stall the self-heating model.
     - high
     - Each Nx = 2 device of the pair and the followers is two Nx = 1 instances in the
       schematic, drawn as two kit cells. The drawn gilbert has no HBT dummies.
     - lvs of gilbert (signoff/gilbert.toml)
   * - D4
     - A model fault placed in gilbert or dac can't fail an eye row, because the fit absorbs it.
     - medium
     - The model is fitted on tap 0 with its own reference copies, and model_agreement compares
       tap 2 at +31 through the whole macro. The fault types tap 2's 100 uA reference mirror in
       bias with 4 units for 8. In ``signoff sim signoff/puctapline.toml eye --corner typical``
       with the patch applied (before it was planted, extracted core) pulse_error_pct read 11.0%,
       against 0.13% without it. Planted, it read 10.3 to 13.4% over the four corners in the
       sign-off run of commit 6831178, against at most 0.84% without it.
     - eye bench, row model_agreement; fault reference_copy_half
   * - D5
     - A logic fault where ready ignores a falling bias_ok hides inside a two-cycle check,
       because the synchroniser's clear sends the state machine to OFF within one cycle.
     - medium
     - The sequencer bench checks ready 10 ps before the first rising clock edge after each fall
       of en or bias_ok, and both enables before the second. The planted fault takes the
       synchronised bias_ok out of ready, and the bench counts 7 failures with it, all at a fall
       of bias_ok.
     - sequencer bench, row sequencer_bench, and the fault ready_ignores_bias_ok (signoff sim
       sequencer: 0 failures on the RTL, 7 with the patch applied to a copy)

Third round
-----------

The landed design was read again as a design review reads it: the netlists and their
extraction, the layout scripts and their drawn cells, the model, the sequencer and its flow, and
the documents. The changed plan was then given, with the specification, to one reviewer who had
no part in it. The findings below are those that the drawn core, the input interface, power-down,
the run time, the model, the sequencer and the main job's channels answer; each was reproduced by
a short run or by recomputation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The pair and follower connections broke the kit's DC current-density limits (SG13G2
       Process Specification, section 2.15): a pair unit's 1.5 mA ran through one Via2 cut
       (0.4 mA), a 0.3 um Metal3 drop (0.6 mA) and the kit cell's 0.24 um Metal1 collector strip
       (0.36 mA), and the followers were 1.25 to 1.4 times over.
     - high
     - Via2 arrays of 9 to 12 cuts on the emitter plates with 1.2 um Metal3 drops, a 1.85 x 1.69 um
       Metal1 pad with 12 cuts a level on each collector, and 1.2 um Metal5 risers with 2 x 3
       Via4 cuts at the bus.
     - make density (layout/currents.py reads the drawn GDS and writes doc/current-density.md,
       and fails when a branch is over its limit or can't be traced): 0 of 16 branches over;
       tests/test_currents.py
   * - T2
     - The shared returns were under-sized: 8 mA of tails and followers left through one Metal1
       pin and a 0.9 um rail, vec's 2 mA ran on 0.6 um Metal4, the ep and en tracks carried 3 mA
       on 0.8 um Metal2, and the DAC's outputs 0.49 mA on 0.16 um Metal1 stubs with one Via1.
     - high
     - A TopMetal1 ground strap over the sink row, fed by stacks every 3 um, with the gnd pin on
       it; vec 1.2 um; ep and en 1.5 um; the DAC's sign switches on 0.5 um Metal1 with two Via1
       cuts, and 0.7 um Metal3 spines for i1, i2 and gnd with two Via2 cuts at every track.
     - make density, as T1
   * - T3
     - The differential nets were not drawn alike: fp and fn 11.6% apart in extracted
       capacitance to ground, ea and eb 6.9%, i1 and i2 6.4%, outp and outn 4.0%, and 54.5 fF
       between the ea and eb buses.
     - medium
     - The bus band's order is mirrored about a grounded shield between ea and eb, with shields at
       both edges; ibt runs under the sink row between the ground rail and a shield; the sink
       row's tracks are mirrored about its middle; the quad's rows and columns are antisymmetric
       with every device's centroid kept; the base capacitor is two halves with swapped plates.
       The worst pair now reads 1.00% (fp and fn), and the others 0.08 to 0.78%.
     - tapcell bench, row net_balance (signoff/gilbert.toml, worst pair's mismatch in capacitance
       to ground from the simulated netlist, at most 2%); tests/test_tapcell.py. The coupling to
       third nets is not held by a row: ea to i1 reads 19.9 fF against eb to i2 18.6 fF.
   * - T4
     - Each device of the pair and followers had both units on one side of the axis, so their
       centroids were 21.4 um (pair) and 48.2 um (followers) apart.
     - medium
     - One row in common centroid, follower P, pair P, pair N, follower N, mirrored, so every
       device's two units sit on both sides of the axis.
     - layout/gilbert.py, read for this review (each device's two units stand at the same
       distance either side of the axis); the feedthrough row's 20 mismatch samples
   * - T5
     - A swap of two entries in the DAC's unit map kept every count and passed LVS while breaking
       the common centroid.
     - medium
     - layout/dac.py refuses, before it draws, a map whose group counts (R 8, P 32, M 1, bit i
       2^i) or centroids (at the array centre within 0.01 pitch) are off. The planted fault
       dac_bit4_short, one bit-4 unit typed as fixed, is now caught by that refusal.
     - tests/test_dac_layout.py (a swap that keeps every count fails); fault dac_bit4_short in
       signoff/dac.toml
   * - T6
     - Every bench drove the input from an ideal source referenced to the macro's own vti, and vti
       and vec rose to vcc in power-down, so a DC-coupled driver held at the operating common
       mode would put about 1.6 V across the followers.
     - high
     - The datasheet states the input interface (a DC-coupled driver that follows vti, or an
       AC-coupled one; no open-collector driver) and what vti sources and sinks. A 2 uA replica
       holds vti and vec near their levels in power-down behind switches that open with the taps.
       The vce, wake and powerdown benches run with both drivers, the AC-coupled one through
       1.5 nF per side, each AC-coupled row at the corner where the DC-coupled driver's figure is
       worst (vce at slow with 3.465 V, gain at ready at slow_hot, power-down at fast).
     - rows vce_ac, ready_ac, ready_gain_ac and the stretch row powerdown_ac; extracted core
       before CI: 1.4891 V (vce_ac, slow), 173.1 ns and 0.154% (wake_ac, slow_hot);
       tests/test_post.py
   * - T7
     - The power-down figure left out the reference (an ideal source to ground), and the long NMOS
       bleeds drew 0.79 uA each at fast and 85 C.
     - high for the stretch row
     - The benches take the reference from a PMOS mirror on vcc with its compliance, and the
       figure sums vcc, vddd and the reference. The bleeds are 24 copies of a 29 to 69 nA bleed
       reference. The detector was not slimmed (two attempts failed, design notes), and the
       reference path is not cut, so the stretch row stays missed at 129 uA, 100 uA of it the
       reference.
     - powerdown and powerdown_ac benches (stretch rows); signoff/pending, powerdown_stretch,
       with three recorded attempts
   * - T8
     - The headroom bench that sets the detector window's lower edge measured the gain with a
       40 mV DC input, so the tails' headroom at the 400 mVppd trough was never tested.
     - medium
     - The bench takes each tap's gain for a 400 mVppd swing at every supply point from DC
       points at five phases of the swing (the fundamental of the tap current over that of the
       tap node voltage, exact for a tap far inside its bandwidth at 1 GHz). A transient with
       vcc ramping under a 1 GHz tone read the weak diode's lag as a gain error that grew with
       the ramp rate (design notes, "Headroom read under a ramping supply"). On the redrawn
       extracted core the edge reads 2.899 V at typical, 3.030 V at slow, 2.983 V at slow_hot
       and 2.695 V at fast (signoff sim before CI). The slow edge passed the window's 3.025 V,
       so the window's edge at slow moved to 3.038 V, for both the headroom row and the
       detector's, and the detector's trip was raised and its spread cut to fit (design notes,
       "Supply detector slimmed, and its spread").
     - headroom bench, rows headroom_*; tests/test_detector.py (a known describing function, the
       tap that leaves first in both orders, a missing phase or supply point)
   * - T9
     - The degeneration_width patch no longer applied, and on the drawn core the slip moved the
       compression row only to -0.9 dB, so a tenfold error in R_E passed.
     - medium
     - The slip is planted in layout/gilbert.py (the resistor drawn ten times wide, 12 ohm for
       120) and rebuilt through the fault's build step. Rows on the full-weight gain at 1 GHz,
       -18 to -9 dB at every corner: tap_gain on each of the macro's four taps from the tap
       bench, and tap_gain on the drawn cell from its tapcell bench, which the fault reruns at
       four corners for 1.3 CPU-minutes where the macro's tap bench takes about 58 (signoff sim
       at each corner, commit f591492). The cell reads -10.62 to -12.48 dB over the corners and
       -2.39 to -4.98 dB with the slip (CI run of commit ddb23f9).
     - fault degeneration_width in signoff/gilbert.toml (fails spec:tap_gain); tap bench, row
       tap_gain in signoff/puctapline.toml; tests/test_tapcell.py and tests/test_post.py
   * - P1
     - An open-collector driver draws its tail current out of vti, which sources about 0.17 mA
       before it moves 50 mV; an AC-coupled driver sees vti rise to vcc in power-down and its
       coupling capacitors recharge over about 1 us, so most of the step is still there at ready.
     - high
     - Open-collector drivers are not supported (datasheet, Connecting the macro). vti and vec are
       held in power-down by the replica, and the AC-coupled driver is benched.
     - as T6; wake_ac reads the gain at ready from a 100 MHz tone, the line's common mode 1.5 mV
       from vti at ready (slow_hot, schematic)
   * - P2
     - Counting the reference puts the power-down figure over 100 uA, and a cut of the reference
       path in power-down would have to be released by en itself and settle the reference and the
       detector in the 27 ns that the wake window leaves.
     - high
     - The cut was not made: on the reference bench at slow ready came 578.5 ns after the
       reference returned, and the vti and vec replica runs from that reference. The stretch row
       stays missed with its figure.
     - reference bench; signoff/pending, powerdown_stretch
   * - T10
     - pulse_error_pct compared only tap 2's peak height, each pulse at its own peak time, and the
       fit took the magnitude alone, so a model pulse 50 ps late read 0.00003%. A slip in tap 1's
       or tap 3's reference copy could not move the row.
     - medium
     - The model's path has a zero and a first-order all-pass behind its second-order low-pass,
       and the fit takes the gain and the group delay of one tap from 0.1 to 20 GHz. The row
       compares every tap's single-bit response at +31 through the whole macro, sampled at the
       time of the transistors' peak, and reads the worst tap: 0.89% at worst (slow) in the CI run
       of commit cff8df9. With the typical card's delay raised by 25 ps the four taps read 8.0 to
       8.7% (the eye bench's model deck run by hand, extracted core), and the model fault fails at
       10.4% at typical (signoff sim eye on a patched copy).
     - eye bench, row model_agreement; fault reference_copy_half; tests/test_eye.py (a response
       25 ps late and one with 10% less gain each read over 5%)
   * - T11
     - The flow report dropped every kit DRC rule whose description held "density" or
       "coverage ratio", LBE.i among them, so a report with 30 such items read 0 violations.
     - medium
     - The report leaves out only the 15 fill-density rules of the deck that wrote it, listed by
       name, counts every other item, LBE.i included, and fails when a listed rule is missing from
       that deck.
     - flow bench, row flow_violations; tests/test_flowreport.py on a made-up report with items
       of each kind
   * - T12
     - The asynchronously cleared synchroniser outputs fed the 2-bit state and the 5-bit count
       directly, and the constraints false-pathed them, so a fall of en or bias_ok near a clock
       edge could split the state for a cycle.
     - medium
     - rst_n, en and bias_ok form one clear of a two-stage reset synchroniser, whose released
       output resets the count and the three output flip-flops. The release is timed with
       recovery and removal checks (at least 5.47 and 0.17 ns of slack).
     - sequencer bench: falls and short low pulses of en and bias_ok at 34 phases of the clock,
       the edge included, on the RTL and on the synthesised netlist (0 failures in the CI run of
       commit cff8df9)
   * - T13
     - bias_en was decoded as state[0] or state[1], and BIAS to TAP changed both bits, so bias_en
       could glitch low to the analog enables.
     - medium
     - bias_en, tap_en and ready are the state's own flip-flops, and each step sets one of them.
     - glitch run of the sequencer bench: the flow's synthesised netlist with the kit's cell
       models at slow and fast delays counts output pulses shorter than a clock period (0)
   * - P3
     - Plain synchronisers made bias_en and tap_en fall two to three cycles after en, a short low
       pulse of en could step a Gray-coded state through a third value, and a synchroniser
       without rst_n left the state unknown in Icarus.
     - high
     - As T12 and T13: every flip-flop has the combined reset, and ready, tap_en and bias_en fall
       together within 1.16 ns of the fall on the netlist at slow. The logic fault drops
       bias_ok from the reset term and is caught with 2613 failures.
     - sequencer bench (failures, glitches and the reset test); fault ready_ignores_bias_ok;
       flow bench at slow and fast (0 violations, 4.15 ns setup and 0.092 ns hold slack in the
       CI run of commit cff8df9)
   * - T16
     - On a Gaussian channel of 3 dB at the input with its fitted codes (-4, 31, -7, -1), the
       filter bench's transient at typical stopped 15 ns into the pattern with a timestep too
       small at tap 0's negative output probe, and the same stop stood at two crossed corners.
     - high
     - The cause was the 0 V probe itself: its branch current must converge to 0.1% of the tap
       current, which the capacitance on its nodes turns into microvolts as the step shrinks, so
       each retry after a failed step made its test stricter. No device of tap 0 was near a
       limit. The filter bench's transient, which reads no tap current, leaves the probes out,
       and no tolerance was eased. The 3 dB case reads 2.984 dB in and 0.158 dB out, and the
       crossed corners slow_high and fast_wcs 0.215 and 0.348 dB (signoff sim, extracted core).
     - make robust: the filter bench at typical on channels of 2 to 9 dB with fitted and seeded
       random codes, 8 of 8 runs finished (record "Filter bench over channels and code sets")
   * - T17
     - On a fresh clone with an empty HOME, make filter drew and extracted the core and then
       stopped, because the configuration loads the tap model, which the filter target did not
       build; CI hid it by building the model first.
     - medium
     - Every target that runs the macro's configuration builds the cells, the tap model and the
       sequencer, and .ci/run runs the README's test command with no build step before it. make
       filter on a fresh clone with an empty HOME ran through in 13.4 minutes (typical: 4.986 dB
       in, 0.180 dB out).
     - CI on a fresh clone; make filter on a fresh clone
   * - P4
     - CI spent about 163 CPU-minutes on eight benches before the filter, the eye, the faults and
       the build: every tap run passed the 10-minute cap (858 to 1119 s), and the whole run took
       48.4 minutes and 314 CPU-minutes, so a 2-core machine would pass CI's 120-minute limit.
     - high
     - The decks skip the plain Newton pass that failed at every operating point, the bench clock
       comes through a bridge whose ramps do not cut the step tenfold, compress takes its
       small-signal gain from AC, and the vce, detector and reference benches take the steps and
       the time that their figures need (design notes, "Sign-off run time"). The CI run of commit
       cff8df9 on a clean clone took 29.5 minutes and 192.6 CPU-minutes on 8 cores. The tap
       bench's runs at fast and slow_hot still take 11.7 and 10.5 minutes, which the pending list
       holds.
     - CI log of each landing; the per-bench table in the design notes
   * - A1
     - AC-coupled driver, 1 GHz, slow at 3.465 V: a follower reaches 1.520 V at release, as vec
       rises before the followers conduct.
     - high
     - Fixed: vec's hold capacitor from 60 to 120 pF; followers 1.467 V, gain error at ready 0.25%.
     - vce_ac, row vce_ac_release
