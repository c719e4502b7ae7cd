majpdac datasheet
=================

majpdac is a 3-state power-DAC transmitter cell on IHP SG13G2 for E-band
backhaul. It takes an 84 GHz LO at 0 dBm and gives +Psat, 0 or -Psat into a
50 ohm differential load at 10 Gbaud, set by BPSK and OOK data, with a
power-down pin and a sequenced wake-up. This is the first cut, simulated from
the schematics. No block is drawn yet, so no figure comes from an extracted
layout and the area is not known.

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

Each figure is the worst over the corners that ran, from the schematic
netlists, and names its bench. The corners are tt (3.0 V, 27 C), slow_cold
(ss, 2.85 V, -40 C), slow_hot (ss, 2.85 V, 85 C) and fast_cold (ff, 3.15 V,
-40 C).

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
   * - Psat at 84 GHz
     - at least 5 dBm
     - 13.1 dBm
     - 7.2 dBm (slow_cold)
     - psat
   * - DC power at Psat
     - at most 350 mW
     - 321 mW
     - judged at tt only
     - psat
   * - OOK on/off, 81 to 86 GHz
     - at least 20 dB
     - 56.7 dB at 84 GHz
     - 51.5 dB (slow_cold, 86 GHz)
     - ook
   * - BPSK phase error, six mismatch samples
     - at most 15 deg
     - 4.95 deg
     - 5.18 deg (slow_hot); cold samples do not converge
     - bpsk
   * - OOK envelope settling
     - at most 50 ps
     - 55 ps
     - 71 ps (fast_cold), not met
     - settle
   * - Wake-up to 2%
     - at most 40 ns
     - 44.6 ns
     - 52.5 ns (slow_cold), not met
     - wake
   * - Power-down current at 85 C
     - at most 2 uA
     - 0.38 uA
     - 0.80 uA (fast_cold)
     - pdcur
   * - DC collector-emitter voltage at 3.15 V
     - at most 1.6 V
     - 1.595 V
     - 1.595 V (slow_hot); slow_cold does not converge
     - stress
   * - Peak collector-emitter voltage at 3.15 V
     - at most 3.2 V
     - 2.97 V
     - 3.30 V (fast_cold), not met
     - stress
   * - LO amplifier mu-factor, 1 to 300 GHz
     - at least 1
     - 1.16
     - 1.09 (fast_cold)
     - stab
   * - Reference current after a slow ramp
     - at least 5 uA
     - 20.0 uA
     - 14.2 uA (slow_cold)
     - startup
   * - Output-stage peak PAE (stretch)
     - at least 10%
     - 11.3%
     - 9.4% (slow_hot)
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
ten-symbol burst (burst, tt, schematic). The symbols are decided late in each
100 ps slot, where the envelope has settled.
