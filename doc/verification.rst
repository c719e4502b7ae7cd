Verification
============

Every row of the specification is judged by `signoff run` on
signoff/majpdac.toml, at the four locked corners (tt; slow_cold: ss, 2.85 V,
-40 C; slow_hot: ss, 2.85 V, 85 C; fast_cold: ff, 3.15 V, -40 C). The benches
are plain ngspice decks in benches/, or Python commands where one run needs
several simulations, and their figures come from the measurements in
majpdac/. Every block runs as transistors: pa_core from its extracted layout
(see Layout below) and the other blocks from their xschem schematics.
signoff/pa_core.toml judges pa_core alone on its drawn layout.

Benches
-------

The macro benches (burst, wake, pdcur) simulate majpdac with the sequencer as
kit transistor cells. They start from zero with every supply and data source
ramped up over 1 ns while pd is held, and release pd at 2 ns, with the clock
at 500 MHz. burst starts the LO at 40 ns, while wake and pdcur never apply it.
The core benches run majpdac_core with its enables driven through 50 ohm at
vdig levels. Every data, clock and LO source feeds its pin through 50 ohm with
8 ps edges. The LO is 0 dBm available (0.632 V EMF) and the output is loaded
with 50 ohm differential. A reference level is always taken from a settled
state: after at least 1 ns of steady on for the envelope, from an operating
point for DC states, and after the keepers have settled for power-down.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - burst
     - Ten symbols (++00--+-0+) at 10 Gbaud from 41 ns, every ordered pair of
       the three states, BPSK leading OOK by 25 ps, then + held for 1.1 ns.
       The held + after 1 ns of steady on is the reference. majpdac/demod.py
       takes each symbol's mean one-cycle envelope over 50% to 95% of its
       slot, divided by the reference, and decides 0 below half the
       reference amplitude, else + or - by the sign along the reference
       phase. Each symbol's share is printed.
     - symbol_errors; on_share_min, the worst share of a + or - symbol
       along the reference (signed, so an inverted symbol is negative);
       off_share_max, the largest 0 symbol in amplitude
   * - psat
     - The core from its awake operating point, +Psat held, LO from 0 ns.
       Carrier power of the fundamental in the 50 ohm load and DC power of
       all six supplies over the last 0.5 ns of a 1.5 ns run. make psat-long
       runs the same deck to 26 ns (five thermal time constants) and prints
       the drift from the CI window.
     - psat_dbm, pdc_mw
   * - ook
     - OOK on, then off from 0.4 ns, at 81, 84 and 86 GHz. Ratio of the
       carrier powers over 0.2 to 0.4 ns and 0.7 to 0.9 ns.
     - on_off_db
   * - bpsk
     - BPSK 0, then 1 from 0.4 ns, OOK on, six fixed-seed mismatch samples a
       corner. Departure from 180 degrees between the two carrier phasors.
     - phase_error_deg, imbalance_db
   * - settle
     - The core starts with OOK off from its operating point (a long off). OOK
       rises at 0.2 ns and stays on for 1.5 ns, falls at 1.7 ns, rises after
       a short off at 1.9 ns and falls at 2.5 ns, each edge with a BPSK flip
       25 ps ahead. BPSK also flips on its own with OOK held on at 1.4 and
       2.2 ns, once in each direction. The steady on levels come from the
       first on period after 1 ns and from the end of the first lone flip.
       An OOK edge has settled once the one-cycle envelope stays within 1 dB
       of the steady on level (rising), or within 1 dB above the higher of the
       steady off level and a floor 30 dB below the on level (falling). A
       BPSK flip has settled once the envelope's phase stays within 10 degrees
       of its mean over the last 0.1 ns before the next event. Times run from
       the 50% point of the edge at the pins. An edge that has not settled
       before the next event reads as the whole interval and is printed so.
     - rise_long_off_ps, rise_ps, fall_ps, settle_ps, bpsk_settle_ps
   * - stress
     - At 3.15 V, with the LO ramped up over its first 0.2 ns in every run.
       Six held states from their operating points, 0.5 ns each: both BPSK
       states, OOK off, power-down, and power-down with vcc_lo, vcc_mod,
       vcc_drv and vcc_pa at 3.15 V and vcc_bias at 2.85 V, and the reverse.
       Three mode changes: power-down entered at 0.4 ns from the awake state
       with the LO running (every enable falls and pd_keep rises at once, as
       the sequencer does), held for 60 us until every collector-emitter
       voltage moves less than 10 mV in the last 10 us (the bench fails
       otherwise); wake-up with the LO running (en_bias and pd_keep at 0.3 ns,
       en_drive 4 ns and en_out 8 ns later) to 16 ns; and four OOK edges
       with BPSK flips from the awake operating point (OOK falls at 0.5 ns,
       rises after 200 ps, falls, rises after 400 ps). Every
       HBT found in the netlist is checked. The DC figure of a held state is
       the mean over its last 0.2 ns. In a mode change, a mean over 1 ns that
       ends more than 10 ns after the last change counts as DC, so an
       overstress that lasts microseconds is not taken as a peak. The peak is
       the largest instantaneous value over every run.
     - vce_dc_v, vce_peak_v, vce_dc_held_v, vce_dc_transition_v
   * - wake
     - pd released at 2 ns, no LO, 200 ns, +Psat data. Each block's supply
       current is compared with its mean over 170 to 200 ns. The wake time
       is the last time any of them lies more than 2% off, from the 50% point
       of pd. ready_ns is ready's first rise through half of vdig after that
       point, and ready_margin_ns is ready_ns minus wake_ns. A second run of
       60 ns holds OOK off and prints the peak vcc_pa current after the
       release against its idle value at 50 to 60 ns and against the OOK-on
       current of the first run.
     - wake_ns, ready_ns, ready_margin_ns, each supply's current and settling
       time, vdig_ma, pa_off_peak_ma, pa_off_idle_ma, pa_off_peak_to_on
   * - pdcur
     - pd held, clock stopped, both data pairs holding a symbol at valid CML
       levels, at 85 C. Sum of every supply's mean current over 30 to 50 ns.
     - pd_current_ua
   * - loops
     - The core awake with no LO, OOK on and OOK off. Every bias-setting loop
       is opened at one terminal on its path (the gate of XMGR in pa_core, of
       XMTD in driver, of XM3 in ptat_ref, and the collector end of the base
       resistor XR1 of the replica diode in lo_amp and bpsk_mod), with a series
       voltage source and a shunt current source. Two ac runs give the
       voltage and current return ratios, and T = (Tv Ti - 1) / (Tv + Ti + 2)
       holds whatever the impedances at the break. The least phase margin
       over the unity-gain crossings of every loop is the figure; a loop
       whose gain stays below 1 is printed with its least return difference.
       A loop whose T lies below -1 at DC is a latch only if the opened loop
       is stable, which a self-heating replica breaks; for such a loop the
       bench runs the closed circuit with a 20 uA, 20 ns current kick into
       its driving node for 1 us, and takes the crossing margin only if the
       node ends within 2% of its largest excursion, else -180.
     - phase_margin_deg
   * - stab
     - lo_amp biased by ptat_ref, two-port S-parameters from 1 to 300 GHz,
       Edwards-Sinsky mu-factor. mu above 1 is stable for every passive
       source and load, so it covers the real LO source and the balun load.
     - mu_min
   * - startup
     - Every supply ramped over 10 us with power-down released and no clock.
       Current of one ptat_ref output into its replica diode at 11 to 12 us.
     - iref_ua
   * - pae
     - pa_core alone, driven through xfmr_drv at seven levels, PAE from the
       output carrier power, the delivered input power and the vcc_pa power.
     - pae_peak_pct
   * - model
     - Python command. Six runs at the corner: the output transformer alone
       (ac), one rppd resistor's .noise against 4kTR, .noise of the awake
       core, pa_core driven through xfmr_drv at eight carrier levels, the
       driver chain into pa_core's input impedance (twice), and the whole
       core (+ held, BPSK flips to - and back, OOK off and on after 250 ps).
       The link model (doc/design.rst, Link model) is built from these, and a
       127-symbol PRBS-7 burst runs through it at 10 and 20 Gbaud.
     - psat_model_dbm, psat_transistor_dbm, psat_error_db, symbol_errors,
       evm_10g_pct, evm_20g_pct, and every block figure of the model
   * - seq
     - Self-checking Icarus testbench of the sequencer: two wake-ups after a
       reset, then 32 seeded random power-up states of every register, first
       with pd high and released at a seeded point of the clock period, then
       with pd low and no clear. With pd low the enables must rise in order
       and reach the awake state by edge 19 and hold it for 120 edges.
     - check_failures, reset_unknowns
   * - flow
     - The sequencer through the PDK's OpenROAD flow, timed at its slow and
       fast corners with a 5% derate.
     - setup_slack_ns, hold_slack_ns, route_violations

The model bench's tests (tests/test_link.py, tests/test_model.py) give the
model known answers: an ideal link has no error, a phase error or an
amplitude imbalance alone gives its EVM to 0.1%, each figure moves the EVM
its own way, a skew between the paths costs EVM while a common delay does
not, and a missing or garbled figure fails.

The project adds four rows of its own to the locked ones: bpsk_settle
(settle.bpsk_settle_ps at most 50 ps), burst_on_share (burst.on_share_min at
least 0.7), burst_off_share (burst.off_share_max at most 0.1) and
ready_after_settle (wake.ready_margin_ns at least 0 ns), at every corner.

The measurements have their own tests in tests/test_measure.py, each with a
signal of known answer, worst-case picks in both orders and a garbled or
missing input that must fail. tests/test_benches.py checks that the burst and
settle decks play the sequences that the measurements expect.

Simulator settings
------------------

The decks run with gear integration and a reltol of 1e-4, and otherwise
ngspice's defaults (gmin 1e-12, no shunt resistors). Earlier cuts needed a
1 Tohm shunt on every node and then a gmin of 1e-10 to reach an operating
point at -40 C; the nodes without a DC path behind that are mended (see
the design notes, section Operating point at -40 C) and both stand-ins are gone.

Run times
---------

Wall-clock minutes of one bench at one corner in the CI run of commit
3e4919f (.ci/run on a clean clone with an empty HOME, pa_core extracted),
from each run folder's first to last file. The two configurations run side
by side on the eight cores, so these are upper bounds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a CI
     - Minutes each
   * - burst
     - 4
     - 12.5 to 21.5
   * - stress (six states, entry, wake-up, edges)
     - 4
     - 12.1 to 18.6
   * - pa_drive (signoff/pa_core.toml)
     - 4
     - 11.3 to 15.9
   * - model (six runs)
     - 4, and 4 more for the planted model fault
     - 3.0 to 6.3
   * - wake
     - 4
     - 5.0 to 5.8
   * - settle
     - 4
     - 2.1 to 5.5
   * - psat
     - 4
     - 1.2 to 5.0
   * - ook
     - 12
     - 1.0 to 2.9
   * - bpsk
     - 24
     - 0.6 to 2.0
   * - loops (with kicks where T is below -1 at DC)
     - 4
     - 0.4 to 1.3
   * - pae
     - 4
     - 1.1 to 1.3
   * - pdcur
     - 4
     - 0.2 to 0.3
   * - stab, startup
     - 8
     - under 0.1
   * - seq
     - 1
     - under 0.1
   * - flow
     - 1
     - 1.1

That CI run took 55 minutes of wall time against the specification's aim of
30: 40 minutes for the benches of signoff/majpdac.toml and 7.3 minutes for
its planted faults, which run afterwards. signoff starts the benches in the
order of the locked rows, so the four stress runs start after about 16
minutes and end the bench phase. The model fault reruns the model bench at
the four corners, two at a time. Shortening the model bench's core run from
2.75 to 2.05 ns took the faults from 12.8 minutes (CI run of commit b8de444,
49 minutes in all) to 7.3. The next CI run, of commit f1f427d, gave the same figures in 40 minutes
(32 for the benches, 7.7 for the faults), so the machine's load moves the
total by about a quarter. The CI run of commit e4fbab0, whose circuits and
benches were those of f1f427d, took 91 minutes. Every bench ran slower
(burst 22 to 28 minutes at the other corners, bpsk samples 1.4 to 4.3
minutes), and the fast_cold burst and the fast_cold stress run at 3.15 V
reached their 30-minute time-out and gave no value. Those two benches now
have 60 minutes. In the next run, of commit 48b79b5, they took 41 minutes
each, settle took 14 of its 20 minutes at fast_cold, and pa_core's
pa_drive at fast_cold reached its 30 minutes (28 at slow_cold), so pa_drive
now has 60 minutes and settle 40. That run took 112 minutes. The aim is
listed in signoff/pending (ci_time).

Psat and DC power after the wake-up has settled
-----------------------------------------------

The psat bench runs the core from its awake operating point and measures
over 1.0 to 1.5 ns of LO. make psat-long runs the same deck for 26 ns of LO,
five thermal time constants, and compares the last 0.5 ns with the CI
window (psat, schematic; tt, slow_cold and slow_hot on commit afe1eb2,
before the upper-base change of pa_core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat, CI window
     - Psat after 26 ns
     - DC power, CI window
     - DC power after 26 ns
   * - tt
     - 13.07 dBm
     - 13.09 dBm (+0.02 dB)
     - 340.8 mW
     - 343.8 mW (+3.0 mW)
   * - slow_cold
     - 7.55 dBm
     - 7.72 dBm (+0.17 dB)
     - 203.9 mW
     - 206.0 mW (+2.1 mW)
   * - slow_hot
     - 9.70 dBm
     - 9.76 dBm (+0.06 dB)
     - 269.2 mW
     - 270.2 mW (+1.0 mW)
   * - fast_cold
     - 13.60 dBm
     - not measured: the 26 ns run did not finish within the psat bench's
       30 minutes, twice (once on a loaded machine, once alone), and run
       directly it reached 0.6 ns of LO in 4 minutes, about three hours for
       26 ns, so it was stopped
     - 377.0 mW
     - not measured

So the CI window reads Psat low by at most 0.17 dB and DC power low by at
most 3 mW; at tt the settled DC power leaves 6.2 mW to the 350 mW limit.

Crossed corners
---------------

make crossed ran startup, stab, loops, ook, bpsk (six samples), settle,
psat, pae, pdcur and stress once, outside CI, at four crossings that the
specification's ranges allow, on commit afe1eb2 (schematic): slow_cold_high
(ss, 3.15 V, -40 C, wcs passives and HBTs), fast_hot_low (ff, 2.85 V, 85 C,
bcs), fast_cold_wcs (ff devices and bcs HBTs with wcs resistors and
capacitors, 3.15 V, -40 C) and slow_hot_bcs (ss devices and wcs HBTs with bcs
passives, 2.85 V, 85 C). It took 20 minutes on the eight cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the four crossings
     - Result
   * - psat
     - 7.89 dBm (slow_cold_high)
     - met
   * - ook_on_off
     - 53.7 dB (fast_hot_low, 86 GHz)
     - met
   * - bpsk_phase_error, six samples
     - 4.30 deg (fast_hot_low, sample 4)
     - met
   * - pd_current
     - 1.04 uA (fast_hot_low)
     - met
   * - lo_amp_stability
     - 1.24 (fast_cold_wcs)
     - met
   * - bias_loop_stability
     - 67.0 deg (fast_hot_low)
     - met
   * - startup
     - 14.0 uA (fast_cold_wcs)
     - met
   * - ook_settle
     - 63.6 ps (fast_hot_low), 59.1 ps (slow_cold_high); 45.2 and 47.2 ps at
       the other two
     - missed, as at the slow locked corners (pending row ook_settle)
   * - bpsk_settle
     - 57.0 to 62.3 ps
     - missed at every crossing (pending row bpsk_settle)
   * - dc_power
     - 412 mW at fast_hot_low
     - above 350 mW, but the specification bounds DC power at tt only
   * - vce_dc, vce_peak
     - 1.671 V (slow_hot_bcs, minus state, upper device), 1.648 V
       (slow_cold_high, bpsk_mod tail after entry); peak 2.82 V
     - vce_dc missed (pending); the bpsk_mod tail case is mended since (a
       reservoir on its keeper tap)
   * - stress at fast_hot_low
     - the bench stopped: the pa_core clamp node, which the two clamp diodes
       left floating in power-down, still moved 23 mV in the last 10 us of
       the entry
     - mended: MSCQ holds it at vss in power-down. Run again on the later
       circuit with MSCQ, the entry settles (7 mV in the last 10 us) but the
       pa_core upper device peaks at 3.47 V in the OOK edges and 3.45 V with
       minus held, and the OOK-off lower device reads 1.689 V; listed as
       crossed_fast_hot_stress in the pending list
   * - pae (stretch)
     - 8.7% (slow_hot_bcs)
     - missed, as at slow_hot

The crossed corners stay out of CI; no locked corner was changed.

Output stage alone
------------------

signoff/pa_core.toml judges pa_core by itself against its own locked limits
(signoff/pa_core.limits.toml), on its drawn layout: zero DRC errors in the
kit's KLayout deck, an LVS match of Magic's extraction to the schematic, the
extracted netlist in every simulation, and the planted layout fault. Its one
row, pa_core_vce_peak, bounds the peak collector-emitter voltage of every HBT
in the stage at 3.15 V.

The bench pa_drive (majpdac/pa_drive.py) places pa_core between xfmr_drv and
xfmr_out, with 50 ohm across the xfmr_out secondary as in majpdac_core. Each
side of the xfmr_drv primary is driven at 84 GHz with 1 V through 50 ohm,
ramped up over 1 ns. The other ports see what the macro gives them:

.. list-table::
   :header-rows: 1

   * - Port
     - Source
   * - vcc
     - the supply, 3.15 V
   * - en, pdk_b
     - the supply through 50 ohm
   * - pdk
     - 0 V through 50 ohm
   * - keep
     - two 12.2 Mohm resistors across the supply, as the keeper's vcc/2 tap
   * - ibias
     - a source through 100 kohm, set for the i_pa current at the ibias node
       voltage: 20.0 uA at tt, 14.2 uA at slow_cold, 21.8 uA at slow_hot,
       17.0 uA at fast_cold
   * - ook_p, ook_n
     - data_buf's open-circuit levels (the supply, and the supply less
       0.46 V at tt) through its 148 ohm load resistor, 8 ps edges

These levels come from DC runs of the schematic ptat_ref, data_buf and keeper
at 3.15 V. The bench holds them per corner and fails at a corner it does not
know.

The run starts from the awake operating point with OOK on, switches OOK off at
20 ns with the drive still running, and ends at 26 ns. The figure is the
largest magnitude of Vce of any HBT over the whole run, and the bench also
prints each phase's peak, the device and time of the worst, the output power
and the temperature rise. npn13G2 heats itself with a time constant near
5.5 ns, and at fast_cold the peak climbs 70 mV between 1 ns and 20 ns of
drive, so the on phase runs 20 ns. A phase counts as settled when the means
over its last two 2 ns windows, carried forward as one exponential, leave
less than 5 mV of peak and 2 K of temperature to come. The 6 ns off phase
lets the bias nodes settle but not the devices cool, and the bench says so
(settled = 0 at every corner). The off phase's late peak lies about 0.5 V
under the figure and falls as the stage cools.

At tt on the schematic, 0.7, 1.0, 1.4 and 2.0 V of drive gave 12.7, 13.5,
13.7 and 13.6 dBm, so 1 V is 0.2 dB from saturation. Past saturation the
figure still depends strongly on the drive. After 1.5 ns at fast_cold, 0.8,
1.0 and 1.4 V read 2.77, 3.00 and 3.53 V at about the same output power. With
1 V the lower bases get 1.16 V of differential fundamental at fast_cold,
where the schematic driver in the macro gives them 0.93 V, so the figure errs
high.

Figures on the extracted stage, from the CI run of `signoff run
signoff/pa_core.toml` on commit 7b5318f (the four corners at once):

.. list-table::
   :header-rows: 1

   * - Corner
     - vce_peak_v
     - Worst device and time
     - Output power
     - Temperature rise
     - ngspice
   * - tt
     - 2.670 V
     - QUn, drive ramp, 0.65 ns
     - 13.66 dBm
     - 39.0 K
     - 571 s
   * - slow_cold
     - 2.598 V
     - QUn, drive ramp, 0.83 ns
     - 12.76 dBm
     - 31.6 K
     - 720 s
   * - slow_hot
     - 2.657 V
     - QUn, OOK-off edge, 20.02 ns
     - 12.73 dBm
     - 32.8 K
     - 572 s
   * - fast_cold
     - 2.832 V
     - QUp, on phase, 19.26 ns
     - 13.81 dBm
     - 55.4 K
     - 813 s

On the schematic the same bench read 2.684, 2.515, 2.537 and 3.069 V. The
interstage (xfmr_drv, part of this bench) was retuned after that run, and
pa_drive at fast_cold alone then read 2.770 V (output power 13.81 dBm).

Layout
------

layout/pa_core.tcl draws pa_core in Magic from the kit's cells: npn13G2 from
sg13g2_pr.gds, read with `gds readonly true`, the resistors and MIM
capacitors from the kit's KLayout PCells (layout/pcells.py writes them to one
GDS, because Magic's own resistor generator leaves out EXTBlock), and the HV
MOS from Magic's generator. Every npn13G2 with Nx emitters is drawn as Nx
single-emitter units, and the units of each stack device are interleaved in
two rows (lower, upper, lower, ... nine a row), so the lower and upper device
of a side share a centroid. The two halves are mirrored about the axis, with
the replica QREP, the keeper switches and the OOK switch pairs on it, and the
bias and enable logic are subcells below a channel that carries their nets.
Metal3 runs across and metal4 up and down; every net names its trunk height
and its terminals, and the script refuses to write a GDS if two nets come
closer than the metal spacing. The drawn core is 58230 um2 (pa_core.area_um2,
its bounding box).

The benches do not simulate Magic's flat extraction as it stands. signoff
extracts it (make extracted), and layout/reduce.py merges the parallel fingers
of each MOS into one device with m and drops coupling capacitors under 0.1 fF,
which keeps 98.5% of the capacitance. signoff's pex item checks that this
netlist matches the schematic and holds at least half of Magic's
capacitance. With every finger and all 1144 capacitors, one nanosecond of
pa_drive at fast_cold took 114 s of ngspice; the reduced netlist took 21 s.

The first extraction cost 2.7 dB of Psat at tt. The design notes record what
was changed in the layout and the circuit to win it back.

The planted layout fault (tests/faults/ballast_strap_off.patch) loses the
continuation line of the lower emitter trunk, so the inner ballast resistor
of each half has no strap to the emitters. lvs refuses the patched layout in
the faults check.

The planted model fault (tests/faults/quad_emitter_slip.patch) labels the
emitter of bpsk_mod's quad transistor Q6 onto the other pair's tail node,
so the minus state comes out near the phase of plus. In the model bench at
tt on a patched copy of commit 42918fc (pa_core extracted) the phase error
read 159 degrees and 48 of the 127 symbols were decided wrongly, while the
model's Psat stayed within 0.07 dB of the transistors'. A slip that
cross-wires both collectors of one quad pair was tried first, in the model
bench's core run at tt on an edited netlist, and left out. It cut the
carrier by 21 dB in both states, which stayed opposite (0.6 degrees of
phase error). The model's figures are relative to the held +, so it would
decide every symbol right, and only the psat row would catch that slip.

The planted logic fault (tests/faults/seq_count_wraps.patch) lets the
sequencer's count saturate through != instead of <. After a clear nothing
changes, but a count that powers up above 17 with pd low wraps through zero
and drops en_drive, en_out and ready once more. Only the seq bench's power-up
cases with pd low catch it (four failed checks in a scratch copy).

Link model records
------------------

make psat-frequency runs the model bench at tt and slow_cold at six LO
frequencies (commit df07d72, pa_core extracted, other blocks schematic).
Every run met both model rows. The model's Psat comes from the block runs
and the transistors' from the bench's own core run; the agreement row
allows 1 dB.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - tt, transistors (dBm)
     - tt, model (dBm)
     - slow_cold, transistors (dBm)
     - slow_cold, model (dBm)
   * - 81
     - 13.09
     - 12.88
     - 8.13
     - 7.94
   * - 82
     - 13.12
     - 12.91
     - 8.34
     - 8.21
   * - 83
     - 13.12
     - 12.92
     - 8.52
     - 8.28
   * - 84
     - 13.11
     - 12.92
     - 8.66
     - 8.47
   * - 85
     - 13.10
     - 12.90
     - 8.75
     - 8.60
   * - 86
     - 13.06
     - 12.90
     - 8.79
     - 8.67

At 84 GHz the model's figures were, at tt and slow_cold: drive into pa_core
2.24 and -3.13 dBm, collector power 14.57 and 10.12 dBm, output transformer
-1.65 dB at both, OOK rise 13.5 and 24.2 ps after a 33.8 and 38.9 ps delay,
fall 11.9 and 10.3 ps, BPSK flip 15.9 and 14.2 ps after 28.6 and 23.7 ps,
phase error 0.18 and 0.32 degrees without mismatch, on/off 39.4 and 39.2
dB, noise floor -133.1 and -140.3 dBm/Hz. The one-resistor check read 1.000
times 4kTR.

make evm-rate runs the 127-symbol PRBS-7 burst through the model of each
84 GHz run at nine symbol rates, with the ports' 25 ps BPSK lead. The 20
Gbaud stretch row (12%) is missed at both corners.

.. list-table::
   :header-rows: 1

   * - Rate (Gbaud)
     - tt EVM (%)
     - tt wrong symbols
     - slow_cold EVM (%)
     - slow_cold wrong symbols
   * - 5
     - 0.85
     - 0
     - 0.87
     - 0
   * - 7.5
     - 0.88
     - 0
     - 1.42
     - 0
   * - 10
     - 1.04
     - 0
     - 4.41
     - 0
   * - 12.5
     - 2.04
     - 0
     - 9.83
     - 0
   * - 15
     - 4.58
     - 0
     - 17.19
     - 0
   * - 17.5
     - 8.85
     - 0
     - 25.60
     - 21
   * - 20
     - 14.24
     - 0
     - 34.08
     - 32
   * - 22.5
     - 20.93
     - 0
     - 42.39
     - 32
   * - 25
     - 28.21
     - 16
     - 49.30
     - 36

The same target prints the EVM at 20 Gbaud against the BPSK lead at the
ports. The model's own timing puts the two paths about 5 ps apart at tt, not
25 ps, and a lead of 0 to 10 ps halves the EVM at tt.

.. list-table::
   :header-rows: 1

   * - BPSK lead (ps)
     - tt EVM (%)
     - slow_cold EVM (%)
     - slow_cold wrong symbols
   * - -10
     - 11.81
     - 18.18
     - 0
   * - 0
     - 7.22
     - 15.85
     - 0
   * - 10
     - 7.00
     - 19.13
     - 0
   * - 25
     - 14.24
     - 34.08
     - 32

The transistor benches keep the 25 ps lead; they were not rerun with a
smaller one.

Status
------

In the CI run of commit 3e4919f, with pa_core extracted, these locked rows met
at all four corners: the burst, Psat (8.66 dBm worst, slow_cold), DC power at
tt (338.3 mW), the OOK on/off ratio (32.6 dB worst, fast_cold at 86 GHz), the
BPSK phase error with six mismatch samples (8.27 degrees worst), wake-up
(32.1 ns worst), power-down current (1.19 uA worst), the peak
collector-emitter voltage (3.07 V worst), the LO amplifier's mu-factor,
bias-loop stability (56.6 degrees worst), reference start-up, the model's
agreement on Psat (0.29 dB worst, fast_cold), the model's PRBS-7 burst (no
wrong symbol) and the sequencer rows. The project's burst 0-symbol row and
its ready_after_settle row (6.17 ns worst, slow_hot) met too. All four
planted faults were caught. signoff/pa_core.toml passed whole (DRC, LVS,
extraction, pa_core_vce_peak at 2.77 V worst, the planted layout fault).
Missed and pending with their figures: OOK settling (96.7 ps worst,
slow_hot), BPSK flip settling (79.1 ps worst), the project's burst on-share
row at the slow corners (0.579 worst) and the DC collector-emitter voltage
(1.655 V worst). The stretch rows are missed at some corners: EVM at 20
Gbaud (33.7% worst, slow_cold; met at fast_cold) and PAE (9.34% worst,
slow_hot).

The BPSK phase error's worst sample moved from 6.37 to 8.27 degrees at
fast_cold when bpsk_mod and the other blocks were redrawn. Their netlists
hold the same devices in another order, so the fixed mismatch seeds fall on
other devices; the circuit is the same. The CI run of commit 70f6d0f also
stopped the startup bench on a time step at fast_cold for the same reason
(design notes), and the bench now limits its step.

The first CI run with the extracted stage (commit 7b5318f) failed the burst,
the OOK on/off ratio and the peak collector-emitter voltage at fast_cold, and
one wake run stopped on a time step at slow_cold. xfmr_drv was retuned for the
drawn stage (design notes), and the next run (a259cfa) met all four; it traded
the burst on-share row at the slow corners, now pending.

Not run
-------

The crossed corners ran once on commit afe1eb2 on the schematic and were not
run again with the extracted stage. psat-long ran on the schematic only. The
model's records ran at tt and slow_cold only; slow_hot and fast_cold have the
model bench's CI runs at 84 GHz. The transistor benches were not run with a
BPSK lead other than 25 ps.
