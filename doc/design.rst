majpdac design
==============

majpdac turns an 84 GHz LO into one of three output states, +Psat, 0 and
-Psat, at 10 Gbaud. The LO is amplified by lo_amp, split by a lumped balun and
commutated by the BPSK data in a double-balanced Gilbert cell (bpsk_mod). A
differential cascode (driver) saturates the output stage (pa_core), whose
OOK input cuts the bias of both stacked devices, so an off symbol draws no
output current. A PTAT reference biases every block, and a sequencer wakes the
blocks one after the other from power-down.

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
     - RF, driven from 50 ohm, not matched to 50 ohm
     - LO, 84 GHz, 0 dBm, single-ended
   * - out_p, out_n
     - output
     - RF
     - differential output into 50 ohm
   * - bpsk_p, bpsk_n
     - input
     - CML, 100 ohm differential, 400 mV per side below vcc_mod
     - 0 selects +Psat, 1 selects -Psat
   * - ook_p, ook_n
     - input
     - CML as above
     - 1 turns the output stage on
   * - clk
     - input
     - CMOS, vdig
     - 500 MHz sequencer clock
   * - pd
     - input
     - CMOS, vdig
     - power-down, high to sleep, asserted asynchronously
   * - ready
     - output
     - CMOS, vdig
     - high once every bias has settled
   * - vcc_lo, vcc_mod, vcc_drv, vcc_pa, vcc_bias
     - supply
     - 2.85 to 3.15 V
     - one pin per stage, so each block's current can be measured
   * - vdig
     - supply
     - 1.08 to 1.32 V
     - logic
   * - vss
     - ground
     -
     -

BPSK must lead OOK at the pins by 25 ps. A flip then reaches the output ahead
of the OOK edge, so the burst slots are timed from the OOK pin edges. The
benches launch their data this way.

Output stage
------------

pa_core is the block that sets majpdac apart. Each side is two npn13G2 in
series: the lower device (Nx=10, 4.35 ohm emitter ballast) takes the drive
from the interstage transformer, and the upper device (Nx=8, 1/1.3 of the
lower area) has its base held at AC ground by cap_cmim, so each device sees
only half of the output swing. The upper bases are fed from a stiff rppd
divider on vcc_pa with replica VBE diodes inside it, so the collector-emitter
split follows both the supply and VBE. Small cap_cmim from each collector to
ground short the second harmonic, which otherwise pushed the peak
collector-emitter voltage over 3.2 V.

The lower-base bias vb reaches the bases through the centre tap of the
interstage secondary. It comes from an npn follower inside a PTAT replica
loop, so it can source and sink the milliamps that an OOK edge needs. The OOK
data from its receiver drive two npn pairs through dividers. One pulls the
follower's input down by about 0.9 V, which cuts the lower devices. The other
steps the upper base down by about 0.3 V. A dedicated rhigh divider holds each
middle node at vcc/2 while OOK is off, so a long off period leaves no device
above 1.6 V. In power-down PMOS headers and NMOS bottom switches open every
branch and the keeper tap holds the middle nodes and the upper base.

Driver
------

The driver is a differential cascode with a 14 mA HV NMOS tail mirrored from
its PTAT input. Its output current is limited by the tail, so the drive into
pa_core saturates at a set level and the off-state base swing stays small.
The cascode base comes from an rppd divider with two VBE inside it.

LO amplifier, modulator and data receivers
------------------------------------------

lo_amp is a single-ended cascode (Nx=5) with shunt-series transformer feedback
through xfmr_lofb, which keeps the mu-factor above 1. lo_in is not matched to
50 ohm; every figure is for 0 dBm available from a 50 ohm source. Its gain is
5.7 dB rather than the 10 dB of the budget, because more gain drove the
cascode device past 3.2 V peak at 0 dBm in. The LO pair still switches fully.

bpsk_mod is a double-balanced Gilbert cell with the LO on the lower pair and
the quad bases driven straight from the BPSK receiver's resistor loads, so the
quad sees one VBE and the tail keeps more than 0.5 V. The modulator has its
own keeper string inside the block, switched on in power-down, so its quad
cannot pull up the taps that the two-high stacks share.

data_buf is a CML receiver with resistor loads and no followers. Its 100 ohm
differential termination is two 50 ohm halves with an HV PMOS switch in series
with each half, opened in power-down, so a data source that holds a symbol
draws no current then.

Bias, keeper and level shifters
-------------------------------

ptat_ref is a delta-VBE core (1:8) running at 80 uA with HV NMOS cascodes on
its collectors and HV PMOS mirrors, giving 20 uA to each of six blocks at
27 C. A start-up diode with an enable switch and two kick capacitors on the
level shifter outputs start it within 10 ns. Every block mirrors its PTAT
current into a diode-connected replica of its RF device.

The keeper is an rhigh string with taps at vcc/3, vcc/2 and 2vcc/3, drawing
under 0.2 uA and conducting only in power-down. Each block switches the tap
onto its own middle nodes. The four level shifters are cross-coupled HV MOS
stages with an input inverter on vdig and no static current.

Sequencer
---------

pd resets every register at once, so all enables fall together without a
clock and pd_keep rises. The release passes a two-stage synchroniser, then a
5-bit counter raises en_bias, en_drive and en_out two cycles apart and ready
once the settle count has run out. pd_keep is the complement of en_bias.
Each enable also waits for both synchroniser stages and for the enables ahead
of it, so a power-up with pd low, which never clears the registers, still
brings them up in order.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after release
     - Worst case, ns after pd falls
   * - en_bias
     - 3
     - 6
   * - en_drive
     - 5
     - 10
   * - en_out
     - 7
     - 14
   * - ready
     - 19
     - 38

The sequencer synthesises to 43 sg13g2 cells. Its transistor netlist is
written from the Yosys netlist by flow/seq_spice.py, and the macro benches
simulate those transistors.

Link model
----------

majpdac/link.py describes the transmitter as a link sees it: the complex
envelope of the output at the carrier, normalised so that a held + symbol is
1. The OOK path sets the amplitude a(t), which follows its target (1 when on,
the off floor 10^(-on_off/20) when off) as a first-order lag that starts a
path delay after the edge at the pins, with one time constant for rising
edges and another for falling ones. The BPSK path sets the phasor p(t), which
moves in a straight line in the complex plane between + (1) and - (g
e^(j(pi + e)), with the amplitude imbalance g and the phase error e), again
as a first-order lag behind its own delay. The output is z(t) = a(t) p(t).
Each decision gets complex Gaussian noise of the output noise floor in a
bandwidth of the symbol rate, drawn from a fixed seed. The receiver samples
every symbol at the one phase of the symbol clock that gives the smallest
EVM, decides 0 below half the on amplitude and + or - by the sign along +,
and the EVM is the RMS error vector over the on amplitude.

The model bench (majpdac/model.py) takes every figure from runs at the
corner under test:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - Psat
     - pa_core with its bias, OOK receiver and output transformer, driven
       through xfmr_drv with a carrier that steps through eight levels; the
       carrier power into the bases and out of the collectors at each level
       gives the compression curve and the input impedance. The driver chain
       (lo_amp, balun, data receiver, bpsk_mod, driver, xfmr_drv) then runs
       into a parallel R and C equal to that input impedance, twice, the
       second time at the level that the first one reached. The collector
       power at the driver's power, times the output transformer's
       efficiency from an ac run, is the model's Psat.
   * - Noise floor
     - .noise of the awake core at its operating point, into the 50 ohm
       load. A one-resistor .noise run first checks that rppd makes 4kTR
       (the bench fails otherwise).
   * - Phase error, imbalance, on/off ratio, time constants and delays
     - The whole core from its awake operating point: + held, a BPSK flip to
       - and back with OOK on, then OOK off and on again after 250 ps. Each
       step's time constant is its 10% to 90% time over ln 9 and its delay
       the 50% point less tau ln 2, from the pin edge's midpoint; the slower
       of the two flips sets the BPSK path.

The core run also gives the transistors' Psat over 0.6 to 0.9 ns of LO,
which read within 0.02 dB of the psat bench's 1.0 to 1.5 ns at tt and
slow_cold, and the model row compares the two. The model's
Psat never comes from the core run, so the row can fail.

The model leaves some things out, and they are worth knowing when its EVM is
read. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise floor is an estimate from .noise at the operating
point with the LO silent, not the noise of the switching circuit. A
first-order lag fits the edge between 10% and 90%, while the transistors show
a slower tail after a long off (the settle bench's rise_long_off_ps); the
model takes its rise after a 250 ps off. The core runs without mismatch, so
the phase error is the systematic one (the bpsk bench adds mismatch). Every
run of the model bench is shorter than the 5 ns thermal time constant, so
neither Psat in the agreement row has settled thermally; the psat bench's
26 ns record (make psat-long, schematic, commit afe1eb2) moved Psat by up
to 0.17 dB (slow_cold; fast_cold was not measured), against the row's 1 dB. Each
path is timed alone, and the model multiplies them, so the envelope dip of
a BPSK flip right before an OOK fall is the model's own and not measured.

Schematic parasitics
--------------------

The kit's MOS subcircuits compute the source and drain junction areas and
perimeters from w and ng when they are left at zero, so the schematics give
only w, l and ng. driver, lo_amp, bpsk_mod and data_buf carry estimated
wire loads of 2 to 8 fF on their input, middle, emitter and output nets, each
sized from the length of wire it stands for. pa_core carries none, because
every bench simulates its extracted layout.

Lumped passives
---------------

The transformers and the balun are coupled-inductor models with a series loss
that gives Q = 12 at 84 GHz. Each half winding couples only to the facing half
of the other winding, which is exact for the differential mode. They are
placed outside the drawn core.

.. list-table::
   :header-rows: 1

   * - Model
     - Primary
     - Secondary
     - k
     - Place
   * - xfmr_lofb
     - 600 pH
     - 30 pH
     - 0.4
     - lo_amp collector to emitter feedback
   * - balun_lo
     - 250 pH
     - 60 pH
     - 0.7
     - lo_amp to the modulator LO pair
   * - xfmr_mod
     - 100 pH
     - 100 pH
     - 0.7
     - modulator to driver
   * - xfmr_drv
     - 50 pH
     - 100 pH
     - 0.75
     - driver to pa_core
   * - xfmr_out
     - 200 pH
     - 160 pH
     - 0.8
     - pa_core to the 50 ohm load
