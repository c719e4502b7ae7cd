majpdac datasheet
=================

majpdac is a 3-state power-DAC transmitter macro for E-band backhaul on IHP
SG13G2. It takes an 84 GHz LO at 0 dBm and drives a 50 ohm differential load
with +Psat, 0 or -Psat, one state a symbol at 10 Gbaud, chosen by a BPSK and
an OOK data pair. A power-down pin turns everything off, and a 500 MHz
sequencer wakes the blocks in order and raises ready once they have settled.

The LO is amplified by lo_amp, split by a lumped balun and commutated by the
BPSK data in a Gilbert cell (bpsk_mod). A differential cascode (driver)
saturates the output stage (pa_core), a two-high npn13G2 stack per side whose
OOK input cuts the bias of both stacked devices, so an off symbol draws no
output current. The transformers and the balun are lumped models with a Q of
12 and are not part of the drawn macro.

::

   lo_in ─▶ lo_amp ─▶ balun ─▶ bpsk_mod ─▶ xfmr_mod ─▶ driver ─▶ xfmr_drv ─▶ pa_core ─▶ xfmr_out ─▶ out_p, out_n
                                  ▲                                            ▲
   bpsk_p, bpsk_n ─▶ data_buf ────┘              ook_p, ook_n ─▶ data_buf ─────┘
   clk, pd ─▶ majpdac_seq ─▶ level shifters ─▶ en_bias, en_drive, en_out, pd_keep ─▶ every block
                             ready ◀─┘          ptat_ref: bias of every block   keepers: stack nodes in power-down

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - lo_in
     - input
     - RF, single-ended, driven from 50 ohm, not matched to 50 ohm
     - LO, 81 to 86 GHz, 0 dBm
   * - out_p, out_n
     - output
     - RF, 50 ohm differential
     - +Psat, 0 or -Psat
   * - bpsk_p, bpsk_n
     - input
     - CML, 100 ohm differential, 0 and -400 mV per side from vcc_mod
     - 0 selects +, 1 selects -
   * - ook_p, ook_n
     - input
     - CML as bpsk
     - 1 turns the output on, 0 gives the 0 state
   * - clk
     - input
     - CMOS, vdig
     - 500 MHz sequencer clock; may stop in power-down
   * - pd
     - input
     - CMOS, vdig
     - power-down, high to sleep, acts without the clock
   * - ready
     - output
     - CMOS, vdig
     - high once every block's bias has settled
   * - vcc_lo, vcc_mod, vcc_drv, vcc_pa, vcc_bias
     - supply
     - 2.85 to 3.15 V
     - one pin per block, each within the range on its own
   * - vdig
     - supply
     - 1.08 to 1.32 V
     - sequencer and level shifters
   * - vss
     - ground
     -
     -

The three states are coded on the two data pairs as follows.

.. list-table::
   :header-rows: 1

   * - State
     - OOK
     - BPSK
   * - +Psat
     - 1
     - 0
   * - -Psat
     - 1
     - 1
   * - 0
     - 0
     - either

Timing
------

Both data pairs run at the symbol rate, but BPSK must change 25 ps ahead of
OOK at the pins. With this lead a BPSK flip reaches the output ahead of the
OOK edge, near the end of the symbol before it (the link model's delays at tt
are 28.8 ps for a flip and 33.3 ps for an OOK rise, model bench in the CI run
of commit 3e4919f). Every bench launches its data this way. A receiver times
each 100 ps slot from the OOK edge at the pins and decides over 50 to 95 ps
after it, as the transistor burst does. Slots timed from the OOK rise at the
output take in the next BPSK flip, and the symbol before each flip is then
decided wrong.

Power-down and wake-up follow the sequencer. pd high clears every enable at
once, without the clock, and switches the keepers onto the stack nodes. When
pd falls, its release passes a two-stage synchroniser and a counter raises
the enables in order.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after pd falls
     - At 500 MHz
   * - en_bias, keepers released
     - 3
     - 6 ns
   * - en_drive (LO amplifier, modulator, receivers, driver)
     - 5
     - 10 ns
   * - en_out (output stage)
     - 7
     - 14 ns
   * - ready
     - 19
     - 38 ns

Apply the LO and data once ready is high. The wake bench shows every block's
current within 2% of its final value before ready rises, at every corner
(row ready_after_settle). pd must be high while the supplies come up and be
released afterwards. With pd low at power-up the sequencer still brings the
enables up in order from any register state, but it cannot tell a state that
looks like a finished sequence from a real one, so ready can then rise before
the blocks have settled. During the supply ramp ready is not defined until
vdig is up and pd has cleared the registers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vcc_lo, vcc_mod, vcc_drv, vcc_pa, vcc_bias
     - 2.85 to 3.15 V
   * - vdig
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - LO
     - 81 to 86 GHz, 0 dBm available from 50 ohm
   * - Data
     - CML as above, 10 Gbaud, through 50 ohm a side with 8 ps edges
   * - Clock
     - 500 MHz at vdig levels
   * - Load
     - 50 ohm differential

Performance
-----------

Every figure is from the CI run of make check on commit 3e4919f, at the four
locked corners: tt (3.0 V, 27 C), slow_cold (ss, 2.85 V, -40 C), slow_hot (ss,
2.85 V, 85 C) and fast_cold (ff, 3.15 V, -40 C). The stress and pa_drive
benches run those corners at 3.15 V, and pdcur at 85 C. The source says what
was simulated: extracted means pa_core from its layout with the other blocks
as schematics, schematic means a bench without pa_core, and model means the
link model built from block runs at the same corner (doc/design.rst, Link
model). The verification record (doc/verification.rst) describes every bench.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 22 10 12

   * - Figure
     - Limit
     - tt
     - Worst over the corners
     - Bench
     - Source
   * - Burst symbols wrong, 10 Gbaud
     - 0
     - 0
     - 0 at every corner
     - burst
     - extracted
   * - Worst + or - burst symbol along the held + (project row)
     - at least 0.7
     - 0.707
     - 0.579 (slow_hot), not met
     - burst
     - extracted
   * - Largest 0 burst symbol (project row)
     - at most 0.1
     - 0.015
     - 0.017 (slow_hot)
     - burst
     - extracted
   * - Psat at 84 GHz
     - at least 5 dBm
     - 13.11 dBm
     - 8.66 dBm (slow_cold)
     - psat
     - extracted
   * - Model Psat against the transistors'
     - at most 1 dB
     - 0.19 dB
     - 0.29 dB (fast_cold)
     - model
     - model, extracted
   * - PRBS-7 burst of 127 symbols at 10 Gbaud, wrong symbols
     - 0
     - 0
     - 0 at every corner
     - model
     - model
   * - EVM at 10 Gbaud, PRBS-7
     - none
     - 1.1%
     - 4.5% (slow_cold)
     - model
     - model
   * - EVM at 20 Gbaud, PRBS-7 (stretch)
     - at most 12%
     - 13.3%
     - 33.7% (slow_cold), met at fast_cold only
     - model
     - model
   * - DC power at Psat
     - at most 350 mW
     - 338.3 mW
     - judged at tt only
     - psat
     - extracted
   * - OOK on/off, 81 to 86 GHz
     - at least 20 dB
     - 38.6 dB (86 GHz)
     - 32.6 dB (fast_cold, 86 GHz)
     - ook
     - extracted
   * - BPSK phase error, six mismatch samples
     - at most 15 deg
     - 2.73 deg
     - 8.27 deg (fast_cold)
     - bpsk
     - extracted
   * - OOK envelope settling within 1 dB
     - at most 50 ps
     - 59.5 ps
     - 96.7 ps (slow_hot), not met
     - settle
     - extracted
   * - BPSK flip settling within 10 deg (project row)
     - at most 50 ps
     - 69.4 ps
     - 79.1 ps (fast_cold), not met
     - settle
     - extracted
   * - Wake-up until every current is within 2%
     - at most 40 ns
     - 28.5 ns
     - 32.1 ns (slow_hot)
     - wake
     - extracted
   * - ready after every current has settled (project row)
     - at least 0 ns
     - 9.65 ns
     - 6.17 ns (slow_hot)
     - wake
     - extracted
   * - Power-down current at 85 C, all supplies
     - at most 2 uA
     - 0.65 uA
     - 1.19 uA (fast_cold)
     - pdcur
     - extracted
   * - DC collector-emitter voltage at 3.15 V
     - at most 1.6 V
     - 1.648 V
     - 1.655 V (slow_cold), not met
     - stress
     - extracted
   * - Peak collector-emitter voltage at 3.15 V
     - at most 3.2 V
     - 2.94 V
     - 3.07 V (fast_cold)
     - stress
     - extracted
   * - pa_core alone, peak collector-emitter voltage at 3.15 V
     - at most 3.2 V
     - 2.67 V
     - 2.77 V (fast_cold)
     - pa_drive
     - extracted
   * - LO amplifier mu-factor, 1 to 300 GHz
     - at least 1
     - 1.41
     - 1.33 (fast_cold)
     - stab
     - schematic
   * - Least bias-loop phase margin
     - at least 45 deg
     - 65.9 deg
     - 56.6 deg (fast_cold)
     - loops
     - extracted
   * - Reference current after a slow supply ramp
     - at least 5 uA
     - 20.0 uA
     - 14.2 uA (slow_cold)
     - startup
     - schematic
   * - Output-stage peak PAE (stretch)
     - at least 10%
     - 10.6%
     - 9.3% (slow_hot)
     - pae
     - extracted
   * - Sequencer testbench failures, unknowns after reset
     - 0, 0
     - 0, 0
     - runs once
     - seq
     - RTL in Icarus
   * - Sequencer setup and hold slack, 5% derate
     - at least 0 ns
     - 0.639 ns, 0.092 ns
     - flow's slow and fast corners
     - flow
     - routed gates

Area
----

pa_core, the output stage with its bias and OOK switch, is drawn in Magic
and takes 58230 um2 (its bounding box, pa_core.area_um2). The other blocks
are not drawn, so the area of the whole macro is not known yet.

.. image:: pa_core_layout.png
   :width: 600

The plot is pa_core as layout/pa_core.tcl draws it (make layout-png): the two
stack halves mirrored about the axis at the top, the OOK switch below them,
the bias section at the lower left and the enable logic with the keeper
reservoir at the lower right.

Curves
------

Psat at the worst corner stays above the limit across the band. The model
bench runs at six LO frequencies at tt and slow_cold (make psat-frequency,
pa_core extracted, other blocks schematic, commit df07d72). The dashed
curves are the link model's Psat from its block runs, 0.12 to 0.24 dB under
the transistors'.

.. image:: psat_frequency.png
   :width: 600

The OOK on/off ratio at 81, 84 and 86 GHz at each corner (make ook-frequency,
commit 6c3cf98, pa_core extracted). The worst is 32.6 dB at fast_cold and 86 GHz).

.. image:: ook_frequency.png
   :width: 600

The constellation shows the link model's PRBS-7 bursts at 10 and 20 Gbaud
(tt, 84 GHz, from the psat-frequency run) and the ten symbols of the
transistor burst at tt (make burst, commit 78fa63e), each as the share of the
held + that the demodulator decides on (make constellation). Both runs
simulate pa_core extracted and the other blocks as schematics.

.. image:: constellation.png
   :width: 600

The transistor burst's envelope and phase come from the same run (make
burst). The symbols are decided late in each 100 ps slot, where the envelope
has settled. The first + or - after a 0 still carries some quadrature, which the
constellation shows as the points off the axis.

.. image:: burst_tt.png
   :width: 600

The model's EVM rises with the symbol rate as the OOK rise and its delay
take a larger part of the symbol (make evm-rate, from the psat-frequency
runs at tt and slow_cold, commit df07d72, pa_core extracted). At tt it stays under 12% up to 17.5 Gbaud and makes its first wrong
symbols at 25 Gbaud; at slow_cold the first wrong symbols come at 17.5
Gbaud.

.. image:: evm_rate.png
   :width: 600

The supply currents through a wake-up at tt (make wake-currents, commit
6c3cf98, pa_core extracted, other blocks schematic) follow the enables, and ready rises after every current has settled.

.. image:: wake_currents.png
   :width: 600

Not measured
------------

The macro is judged in simulation only, with every block as kit transistors
and pa_core from its extracted layout. These are not measured:

- The other blocks are not drawn, so their parasitics are estimated wire
  loads of 2 to 8 fF, and the macro's area and pin placement are not known.
- The transformers and the balun are lumped models with a Q of 12 and no
  electromagnetic simulation.
- Noise is an estimate. ngspice has no periodic noise analysis and its
  devices are silent in transient, so the model's noise floor (-133 dBm/Hz
  at tt) is the .noise of the awake core at its operating point with the LO
  silent, not the noise of the switching circuit.
- The link model's EVM at 20 Gbaud (a stretch row) is 13.3% at tt and 33.7%
  at slow_cold against 12% (CI run of commit 3e4919f). It takes the ports'
  BPSK lead of 25 ps. The model's own timing puts the paths' skew nearer
  5 ps (BPSK delay 28.8 ps, OOK rise delay 33.3 ps at tt in that run), and
  with a lead of 0 to 10 ps the EVM at 20 Gbaud was 7.0 to 7.2% at tt and
  15.9 to 19.1% at slow_cold (make evm-rate on the psat-frequency runs of
  commit df07d72). The transistor benches were not run with a smaller lead,
  so 25 ps stays the rule for the ports.
- The crossed corners (fast process at 85 C, slow process at 3.15 V, and
  the passives at their other extreme) ran once on the schematic and not on
  the extracted stage. One of them misses the peak collector-emitter limit
  (signoff/pending, crossed_fast_hot_stress).
- Mismatch is simulated only in the bpsk bench (six fixed-seed samples a
  corner).
- Long-term reliability, ESD and the package are out of scope.
