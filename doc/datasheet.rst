majpdac datasheet
=================

majpdac is a 3-state power-DAC transmitter cell on IHP SG13G2 for E-band
backhaul. It takes an 84 GHz LO at 0 dBm and gives +Psat, 0 or -Psat into a
50 ohm differential load at 10 Gbaud, set by BPSK and OOK data, with a
power-down pin and a sequenced wake-up. The output stage pa_core is drawn,
and every figure below is simulated with its extracted layout and the other
blocks' schematics. The drawn core of pa_core is 58230 um2 (its bounding box,
pa_core.area_um2); the other blocks are not drawn yet, so the area of the
whole macro is not known.

.. image:: pa_core_layout.png
   :width: 600

The plot is pa_core as layout/pa_core.tcl draws it (make layout-png): the two
stack halves mirrored about the axis at the top, the OOK switch below them,
the bias section at the lower left and the enable logic with the keeper
reservoir at the lower right.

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
     - 84 GHz, 0 dBm, 50 ohm
   * - Data
     - CML, 400 mV per side below vcc_mod, 10 Gbaud, BPSK 25 ps ahead of OOK
   * - Clock
     - 500 MHz, vdig levels

Performance
-----------

Each figure is from the CI run of make check on commit a259cfa, with pa_core
extracted from its layout and the other blocks as schematics, and names its
bench. The worst column is the worst at the four locked corners: tt (3.0 V,
27 C), slow_cold (ss, 2.85 V, -40 C), slow_hot (ss, 2.85 V, 85 C) and
fast_cold (ff, 3.15 V, -40 C); the stress and pa_drive benches run them at
3.15 V, and pa_drive's figures are from the CI run of signoff/pa_core.toml on
commit 7b5318f (2.77 V at fast_cold after xfmr_drv was retuned, in a run of
that corner alone). Figures at the crossed corners are in the verification
record and were taken on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst over the corners
     - Bench
   * - Burst symbols wrong, 10 Gbaud
     - 0
     - 0
     - 0 at every corner
     - burst
   * - Worst + or - burst symbol along the held + (project row)
     - at least 0.7
     - 0.707
     - 0.579 (slow_hot), not met
     - burst
   * - Largest 0 burst symbol (project row)
     - at most 0.1
     - 0.015
     - 0.017 (slow_hot)
     - burst
   * - Psat at 84 GHz, output stage extracted
     - at least 5 dBm
     - 13.11 dBm
     - 8.66 dBm (slow_cold)
     - psat
   * - DC power at Psat
     - at most 350 mW
     - 338.3 mW
     - judged at tt only
     - psat
   * - OOK on/off, 81 to 86 GHz
     - at least 20 dB
     - 39.4 dB at 84 GHz
     - 32.6 dB (fast_cold, 86 GHz)
     - ook
   * - BPSK phase error, six mismatch samples
     - at most 15 deg
     - 0.92 deg
     - 6.37 deg (fast_cold, sample 4)
     - bpsk
   * - OOK envelope settling
     - at most 50 ps
     - 59.5 ps
     - 96.7 ps (slow_hot), not met
     - settle
   * - BPSK flip settling within 10 deg (project row)
     - at most 50 ps
     - 69.4 ps
     - 79.1 ps (fast_cold), not met
     - settle
   * - Wake-up to 2%
     - at most 40 ns
     - 28.5 ns
     - 32.0 ns (slow_hot)
     - wake
   * - Peak vcc_pa current at wake-up with OOK off, against the on current
     - none
     - 0.59
     - 0.79 (slow_cold)
     - wake
   * - Power-down current at 85 C
     - at most 2 uA
     - 0.65 uA
     - 1.18 uA (fast_cold)
     - pdcur
   * - DC collector-emitter voltage at 3.15 V
     - at most 1.6 V
     - 1.648 V
     - 1.655 V (slow_cold), not met
     - stress
   * - Peak collector-emitter voltage at 3.15 V
     - at most 3.2 V
     - 2.94 V
     - 3.07 V (fast_cold)
     - stress
   * - pa_core alone, peak collector-emitter voltage at 3.15 V
     - at most 3.2 V
     - 2.67 V
     - 2.83 V (fast_cold)
     - pa_drive
   * - LO amplifier mu-factor, 1 to 300 GHz
     - at least 1
     - 1.41
     - 1.33 (fast_cold)
     - stab
   * - Least bias-loop phase margin
     - at least 45 deg
     - 65.9 deg
     - 56.6 deg (fast_cold)
     - loops
   * - Reference current after a slow ramp
     - at least 5 uA
     - 20.0 uA
     - 14.2 uA (slow_cold)
     - startup
   * - Output-stage peak PAE (stretch)
     - at least 10%
     - 10.7%
     - 9.3% (slow_hot)
     - pae
   * - Sequencer testbench failures, unknowns after reset
     - 0, 0
     - 0, 0
     - runs once
     - seq
   * - Sequencer setup and hold slack, 5% derate
     - at least 0 ns
     - 0.70 ns, 0.071 ns
     - flow's slow and fast corners
     - flow

.. image:: burst_tt.png

The plot shows the one-cycle envelope and the phase of the output during the
ten-symbol burst (burst, tt, schematic, commit 28243ea; drawn by make burst
through majpdac.plot). The symbols are decided late in each
100 ps slot, where the envelope has settled.
