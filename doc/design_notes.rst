Design notes
============

Each entry is a design failure met while building majpdac, with its cause and
the fix. The figures name the run that showed them.

ptat_ref start-up stalled at slow_cold
--------------------------------------

The first start-up chain was two diode-connected HV NMOS in series. Body effect
cost too much headroom, and at slow_cold the core sat at nanoamps for more than
50 ns after en rose. We now use one diode with an enable switch between the
PMOS gate line and the core, which turns off once the core runs, and two kick
capacitors (en_b onto the PMOS gates, en onto the core) that finish the start.
The kick capacitors set the wake time, so the level shifter outputs that drive
them must stay free of other large loads.

ptat_ref woke too slowly
------------------------

With a 20 uA core charging the gates of every output mirror, the outputs took
24 ns to settle within 2%. The core now runs at four times the output current
(80 uA) with 4 um by 1 um output devices, and settles in under 10 ns at every
corner (scratch bench of ptat_ref through level_shift, schematic).

ptat_ref core HBT above 1.6 V
-----------------------------

Without cascodes the collector of the 8x core device sat near 1.8 V at 3.15 V.
Matched HV NMOS cascodes now hold both core collectors about one VBE above
ground.

level_shift drew static current
-------------------------------

A weak latch in the first sizing let about 20 uA flow. Wider pull-downs
(30 um, eight fingers) with 2.5 um cross-coupled PMOS and a stronger output
NMOS remove it. The shifter still takes 0.72 ns at slow_cold and 0.86 ns at
slow_hot into 100 fF, and 2.15 ns into 1 pF, so its loads are kept small.

keeper over its current budget
------------------------------

At ff and 85 C the string drew 0.246 uA against a 0.25 uA share. Longer rhigh
units (125 um with nine bends) bring it to 0.197 uA.

Sequencer synthesis
-------------------

Yosys read the Liberty file without -lib, so the flip-flop outputs looked
undriven. With read_liberty -lib and an opt_merge ahead of abc, which removes
one pd inverter per flip-flop, the sequencer is 39 cells.

Sequencer flow floorplan
------------------------

The stock power grid's TopMetal2 straps need about 100 um of core, so the
utilisation-driven floorplan failed with PDN-0185. The floorplan is now fixed at
160 um by 160 um.
