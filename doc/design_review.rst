Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the requirements. Each fault below was shown with a worked
case, and the plan was changed before design work began. A second reading of
the plan added the cases R2-1 to R2-6. The last column names the bench or test
that now covers each case, and the row of the configuration that judges it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - An npn follower on the upper stack base (and on the cascode bases)
       puts two VBE across the top device, 1.71 V at 3.15 V, and cannot reach
       the base voltage the stack needs at 2.85 V and -40 C.
     - Stiff rppd divider on the block's own supply with a replica VBE inside
       it, decoupled by cap_cmim. Emitter ballast and the primary's DC drop
       widen the middle-node window.
     - stress bench, rows vce_dc and vce_peak at 3.15 V at every corner
   * - DR-2
     - serious
     - Followers in data_buf drive the quad, so the quad sees two VBE and the
       LO pair saturates on each LO crest at 2.85 V and -40 C.
     - Quad bases driven straight from the receiver's resistor loads. Tail of
       at least 0.5 V.
     - stress bench; bpsk bench at slow_cold (row bpsk_phase_error)
   * - DR-3
     - serious
     - OOK cuts only the lower base, and the upper device then pulls the
       middle node up to 1.7 to 1.9 V, so the lower device breaks 1.6 V in
       every off symbol.
     - The OOK switch also steps the upper base down, and a divider holds the
       middle node in OOK-off.
     - stress bench, state ook_off taken from its settled operating point
   * - DR-4
     - serious
     - In power-down the upper base cap and the cascode middle nodes float,
       leaving 1.8 to 3.1 V on one device, and a data_buf tail sees 2.6 V.
     - Keeper divider taps switched onto every middle node in power-down, and
       an HV NMOS as the bottom element of every tail that is off.
     - stress bench, state power_down taken from its settled operating point;
       pdcur bench counts the keeper
   * - DR-5
     - serious
     - Data sources holding a symbol drive 16 mA through the 50 ohm
       terminations in power-down.
     - The 100 ohm differential termination is two 50 ohm halves, each with
       an HV PMOS switch in series that opens in power-down. Opening only the
       centre node would still let a source holding a symbol drive about 4 mA
       through both halves.
     - pdcur bench with both data pairs attached at valid CML levels (row
       pd_current)
   * - DR-6
     - serious
     - A PTAT current into an rppd divider gives a base voltage with the
       wrong temperature slope, so current-biased stages are nearly off at
       -40 C and far too hot at 85 C.
     - Every PTAT current flows into a diode-connected replica ratioed to the
       RF device, and rppd only feeds the base.
     - wake bench prints each block's supply current at every corner; psat
       at slow_cold and slow_hot
   * - DR-7
     - serious
     - The OOK budget left out the alignment delay and the falling edge,
       whose ring-down needs five to six output time constants.
     - No alignment delay in the OOK path, both edges budgeted, a sliding
       one-cycle envelope, and late decisions in the burst demodulator.
     - settle bench (rise_ps, fall_ps, settle_ps; row ook_settle); burst
       bench at every corner; tests/test_measure.py for the envelope and the
       settle time
   * - DR-8
     - serious
     - Self-heating makes the stack current creep for about 14 ns after
       en_out, and ready rose before every current had settled.
     - Enables at 6, 10 and 14 ns, ready after the settle count, emitter
       ballast, and no LO in the wake bench.
     - wake bench at every corner (row wake, and the project row
       ready_after_settle: ready rises after every block's current is within
       2%); startup bench at slow_cold (row startup); sequencer bench checks
       the order and ready, also from random power-up states
   * - DR-9
     - moderate
     - The CPU budget missed the ook frequencies, the model's own transistor
       run, the planted faults and the layout configuration.
     - ook at three frequencies, core benches start from an awake operating
       point, faults aimed at short benches.
     - run time of each bench kept in doc/verification.rst

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - serious
     - An OOK edge with a BPSK flip at the same instant at the pins settles
       about 25 ps late, because the flip reaches the output later than the
       OOK step.
     - BPSK leads OOK by 25 ps at the ports. The settle bench flips BPSK
       at OOK edges of both directions, and the burst bench launches its
       data the same way.
     - settle bench (row ook_settle); tests/test_benches.py checks that both
       decks launch BPSK ahead of OOK
   * - R2-2
     - serious
     - In OOK-off the stack's middle node floats on the upper emitter and
       creeps up by VT ln(t2/t1), about 0.14 V between 5 ns and 1 us, so a
       5 ns hold hides the overstress of the lower device.
     - A divider in pa_core holds the middle node at about vcc/2 in OOK-off
       and the upper base is lowered to cut that device off.
     - stress bench, which takes state ook_off from its operating point, the
       limit of an unbounded hold
   * - R2-3
     - serious
     - A 20 uA replica cannot move the lower stack bases within an OOK edge
       (22 fC in 15 ps needs 1.5 mA), and a reservoir sags over a burst.
     - pa_core drives its lower-base bias from a low-impedance buffer with
       milliamps of drive, counted in the DC power.
     - settle and burst benches; psat bench counts its current in pdc_mw
   * - R2-4
     - serious
     - The psat row would be met on the schematic output stage although the
       specification binds it with the output stage extracted.
     - The psat bench runs with the extracted pa_core once it is drawn.
     - psat bench on the extracted pa_core at every corner (row psat); pa_core
       has its layout key in signoff/majpdac.toml
   * - R2-5
     - serious
     - In power-down the modulator quad pulls up a shared keeper string and
       lifts the vcc/2 tap of every two-high stack to about 1.9 V.
     - bpsk_mod has its own keeper string, so the shared taps are undisturbed.
     - stress bench, state power_down
   * - R2-6
     - serious
     - A model whose Psat is taken from the same core run that it is
       compared with cannot fail its agreement row.
     - The model computes Psat from separate block runs (driver output
       power, pa_core compression and transformer losses) and never from a
       core run.
     - model bench at every corner (row model_psat): pa_core's compression
       run, the driver into pa_core's input impedance and an ac run of the
       output transformer give the model's Psat, and the bench's own core
       run gives the transistors' Psat it is compared with

Review of the first cut
-----------------------

The landed first cut was read again from its netlists, benches and waveforms,
with a few short runs to decide a case. Each case below is a fault of the
built circuit, or of a bench that hid one.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - serious
     - Power-down entered from the awake state at 3.15 V left the lower
       stack devices of pa_core near 3 V for tens of microseconds. A 1 um
       inverter drove about 1 pF of header gates, so the headers stayed on
       for about 13 ns after the divider bottoms opened, and the upper-base
       keeper switch was a lone NMOS that could not pass its tap. The stress
       bench took power-down from its own operating point and passed.
     - pa_core: the headers take en_b from three tapered inverters, the
       divider bottoms open one inverter later, the upper base has a
       transmission gate, and the cascode, tail and replica-diode nodes are
       switched to defined levels while off. Each stack has its own
       always-on keeper (RV-6). The hold divider now opens about 40 ns
       after the entry through a slow-off enable, and a 5 pF reservoir on
       the keeper tap takes the charge that its ends hand back, so the
       middle nodes are back at vcc/2 within 10 ns: the worst held mean
       after the entry fell from 2.06 V to 1.592 V (stress entry at
       slow_hot, 3.15 V, schematic, 200 ns run by hand). vce_dc stays
       pending for the OOK-off state.
     - stress bench, mode change entry (row vce_dc counts a 1 ns mean held
       more than 10 ns after the change, row vce_peak the whole run)
   * - RV-2
     - serious
     - On wake-up the pa_core bias loop started from a gain node at 0 V while
       the follower sat on its clamp, so each stack drew an estimated 40 to
       60 mA with both OOK tails off; the wake run stopped at fast_cold.
     - The OOK tails are a PTAT mirror of the replica, n3 is held low for
       about 3 ns after enable, the loop's bias is held low while off so it
       starts from cut-off, and the loop capacitors return to the stage
       supply so their nodes rise with it; a weak pull-down on the header
       gates spreads the inrush over a nanosecond. With OOK off the peak
       vcc_pa current at wake is 0.49 to 0.79 of the on current (wake, all
       four corners, schematic, CI run of commit 28243ea).
     - wake bench, second run with OOK off (pa_off_peak_ma against
       pa_off_idle_ma and the OOK-on current); stress bench, wake-up with
       the LO running
   * - RV-3
     - serious
     - The pa_core replica bias loop had a bare Miller capacitor, about 21
       to 26 degrees of phase margin by hand, and no bench showed any bias
       loop's stability.
     - A 2.6 kohm nulling resistor in series with a smaller Miller
       capacitor. The loops bench opens five bias loops (pa_core replica,
       driver tail, ptat_ref core, lo_amp and bpsk_mod replicas); a loop
       that reads below -1 at DC is kicked in time before it can count as a
       latch (design notes, section Bias replicas that heat
       themselves). Least margin 66.4 degrees (driver tail, fast_cold),
       pa_core replica 72.3 degrees there (loops, schematic, CI run of
       commit 28243ea).
     - loops bench, row bias_loop_stability at every corner
   * - RV-4
     - serious
     - The settle bench took its final on level 200 ps after each edge, so a
       rise that took hundreds of picoseconds at slow_cold read 55 to 71 ps,
       and no rise started after a long off.
     - The settle bench takes the steady level after 1 ns on and starts from
       the OOK-off operating point; the burst takes its reference from a
       held + symbol. The pa_core OOK divider got the speed-up capacitor
       that its ratio needs, which brought the rise after a long off from
       hundreds of picoseconds to tens.
     - settle bench (row ook_settle); burst bench (rows burst,
       burst_on_share, burst_off_share)
   * - RV-5
     - moderate
     - Psat and DC power were taken 1 ns after the LO started in the macro
       bench, before the wake-up had settled.
     - psat runs on the core from its awake operating point. make psat-long
       records the drift to 26 ns of LO at every corner.
     - psat bench (rows psat, dc_power); make psat-long, results in
       doc/verification.rst
   * - RV-6
     - serious
     - One keeper on vcc_bias held every stack, so vcc_pa at 3.15 V with
       vcc_bias at 2.85 V left 1.725 V on the upper device in power-down.
     - A keeper on each two-high stage's own supply pin (lo_amp, driver,
       pa_core; bpsk_mod has its own inside).
     - stress bench, power-down with unequal supplies both ways
   * - RV-7
     - serious
     - A BPSK flip took 60 to 90 ps to settle in phase, longer at fast_cold,
       and no figure measured it.
     - Not met. Smaller quad base capacitors and a damped collector node
       in bpsk_mod, and three recorded attempts on the modulator-to-driver
       transformer and the driver input; the flip waits on the pa_core
       upper base and middle nodes, which move about 80 mV in the envelope
       dip and recover over about 100 ps. Pending row bpsk_settle.
     - settle bench, bpsk_settle_ps (project row bpsk_settle)
   * - RV-8
     - moderate
     - make burst needed matplotlib, which nothing installed.
     - requirements.txt, installed by make when a package is missing;
       .ci/run calls the same step.
     - a clean clone with an empty HOME ran make burst and make check
   * - RV-9
     - moderate
     - Every leaf schematic was a grid of device symbols joined by labels,
       so its topology could not be read.
     - Every leaf block is redrawn as a wired diagram: supplies on rails at
       the top and bottom, signal from left to right, differential halves
       mirrored, labels only for ports and long runs. netgen matched each
       new netlist to its label grid's ("Circuits match uniquely") and the
       device lines are the same after sorting.
     - netgen comparisons of the old and new netlists of every block, run
       once outside CI (pa_core, driver, lo_amp, bpsk_mod, data_buf,
       level_shift; ptat_ref's netlist is byte for byte the old one)
   * - RV-10
     - moderate
     - The datasheet said the 25 ps lead aligns the paths at the output and
       lo_in is 50 ohm. A flip arrives first, and lo_in is unmatched.
     - Text corrected
     - burst bench (slots from OOK pin edges), lo_in not benched
