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
     - RF, 50 ohm, single-ended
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
OOK at the pins. A BPSK flip travels through the modulator, the driver and
both interstage transformers, while OOK acts on the output stage directly, so
the lead lines the two up at the output. Every bench launches its data this
way. A receiver should decide late in each 100 ps symbol, where the
envelope has settled: the transistor burst decides over 50% to 95% of each
slot.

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

RUN_TEXT

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 22 10 12

   * - Figure
     - Limit
     - tt
     - Worst over the corners
     - Bench
     - Source
PERFORMANCE_ROWS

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

PLOTS

Not measured
------------

NOT_MEASURED
