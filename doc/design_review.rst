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
