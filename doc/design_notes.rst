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

lo_amp cascode above 1.6 V and its middle node drifting
-------------------------------------------------------

The PMOS that opens the cascode divider in power-down dropped 0.26 V, so the
middle node sat at 1.34 V, and two replica diodes in the divider made it drift
87 mV over the corners. The cascode device reached 1.617 V at slow_hot. One
replica diode, a 48 um PMOS and a retuned ratio cut the drift to 45 mV.

lo_amp gain traded for peak voltage
-----------------------------------

Tuned for 10 dB, lo_amp drove its cascode device to 3.30 to 3.38 V peak at
3.15 V with 0 dBm in. A 180 ohm rppd shunt on the collector, the balun ratio
and a 60 ohm rppd across the LO pair bases bring the peak to 2.87 V at 5.7 dB
of gain. The LO pair still switches fully.

lo_amp mu-factor below 1
------------------------

At the high-gain tuning mu fell below 1 between 30 and 80 GHz, and with the
collector shunt in place it was 0.964 at 22 GHz. Lowering the feedback
coupling from 0.5 to 0.4 gives 1.16 (stab, tt, schematic).

bpsk_mod LO pair and quad saturating
------------------------------------

The LO pair saw 0.7 V per side and saturated, and the data nodes rippled
0.12 V at the LO and 0.21 V at twice the LO. The 60 ohm across the LO bases and
63 fF cap_cmim on each data node fixed both. The quad collectors carried
0.55 V of second harmonic in common mode, forward-biasing the quad's
base-collector junctions by 0.77 V, and 60 fF cap_cmim on each collector cut
that to 0.36 V.

bpsk_mod LO pair near 1.6 V
---------------------------

The LO pair reached 1.599 V at slow_hot and 1.586 V in power-down. The vb
divider ratio was raised to 0.36 and the modulator's own keeper tap moved from
1.26 V to 1.45 V.

data_buf termination switch too weak
------------------------------------

A 60 um HV PMOS in series with each 50 ohm half added 96 ohm. It is now 300 um,
placed on the centre side of a 31 ohm rppd. The tail reached only 1.35 mA of
its 2 mA, from narrow-width loss and the switch drop, which a dummy switch in
the diode leg and a wider mirror fixed.

pa_core headers and OOK pair
----------------------------

The HV PMOS headers dropped 0.2 to 0.5 V and were widened. An HV NMOS OOK pair
could not steer fully with 0.3 V of drive, so about 16% leaked in the on state.
It was replaced by npn pairs driven from divided inputs. Their bases then
forward-biased base-collector junctions in power-down and drew 0.3 to 0.5 mA
from the data pins, so a PMOS at the top of each OOK divider now opens in
power-down.

pa_core followers and idle pair halves above 1.6 V
--------------------------------------------------

With their collectors on vcc these devices sat at 1.7 to 2.2 V. A clamp rail
of about 1.6 VBE now feeds the vb follower's collector, and NMOS cascodes
protect the idle halves of the OOK pairs.

pa_core second harmonic
-----------------------

About 0.45 V of common-mode second harmonic on the collectors pushed the peak
collector-emitter voltage to 3.4 to 3.6 V. Small cap_cmim from each collector
to ground and a lower-impedance xfmr_out bring it to 2.97 V (stress, tt,
3.15 V, schematic).

OOK on/off ratio at strong drive
--------------------------------

With a stiff drive the off-state base swing doubled once pa_core stopped
loading the interstage, and the on/off ratio fell to 18 to 25 dB. The driver's
output current is now limited by its tail, xfmr_drv has a small primary that
shunts that current when pa_core is off, and the vb step is deeper. The ratio
is now 57 dB at 84 GHz (ook, tt, schematic).

pa_core bias loop disturbed by OOK
----------------------------------

The replica shared the switching clamp and its rail, so the loop drifted 60 mV
per off symbol and took nanoseconds to recover. The cascode bases got their own
reference, the replica collector its own resistor, and a dummy load keeps the
rail current equal in both OOK states.

Keeper tap pulled to ground in power-down
-----------------------------------------

The pa_core cascode-reference divider and a vb pull-down in the driver pulled
the keeper tap toward 0 V, which would have left 3.15 V across the upper
devices. The divider was moved to another supply and the pull-down removed.

driver wake-up of 50 ns
-----------------------

20 uA could not charge the 1 pF tail gate fast enough. An NMOS follower now
drives it.

lo_amp feedback transformer inside the schematic
------------------------------------------------

The first lo_amp placed xfmr_ct inside its schematic, which signoff refused
because a block's netlist must define every subcircuit that it uses. The
feedback transformer is now xfmr_lofb in spice/passives.spice, connected in
the assembly through the new lo_amp port emit.

Operating point at -40 C
------------------------

At slow_cold and fast_cold every core bench failed its operating point with a
singular matrix at an internal node of the keeper string, which was switched
off while awake and had no DC path then. The first cut hid it behind a 1 Tohm
shunt on every node and later a gmin of 1e-10. The causes were nodes with no
DC path: the keeper string between its two switches (now always on, see
below), the ptat_ref core base line and 8x collector in power-down (now held
at vss), the pa_core cascode, tail and replica-diode nodes while off (now
switched to defined levels), and the bpsk_mod tail-mirror bases and emitters
in power-down (now held at vss). With those mended every operating point of
every bench converges with ngspice's default gmin, and the stand-in is gone
from the decks.

The core's awake operating point at slow_cold still converges only through
ngspice's gmin stepping, and with gmin forced to 1e-10 it fails again (psat,
slow_cold, schematic, run by hand). Turning off self-heating in any one of
ptat_ref, data_buf or bpsk_mod lets that forced case converge, and in none of
them alone does self-heating stop it, so no single node or loop was found
behind it; the nearest physical cause is the replica loops of the next note.

Bias replicas that heat themselves
----------------------------------

At fast_cold the loops bench read T of -292 at DC in the lo_amp replica loop
and -1780 in the bpsk_mod one, and called both latches (loops, fast_cold,
schematic). With self-heating off in the replica device alone (lo_amp XQ3,
bpsk_mod XQ8) T is +323 and +193. The loops are opened at the replica's base
resistor, so in the opened loop the replica's base is held while its
collector node is a current-source node of very high impedance: a rise in
its current pulls that node, its own collector-emitter voltage, down, which
cools it. At -40 C, where beta and gm are highest, that thermal path
outweighs the electrical one below a few megahertz, and the opened loop has
a pole in the right half plane. Closed, the loop is stable: a 20 uA, 20 ns
current kick into each replica node dies away within about 100 ns (loops,
fast_cold, schematic). The loops bench now runs that kick for every loop that
reads below -1 at DC and takes the margin at the unity-gain crossing only if
the node comes back: 71.6 degrees for lo_amp and 89.2 for bpsk_mod at
fast_cold.

Macro benches failing to start at -40 C
---------------------------------------

From their operating point in power-down, burst, psat and wake failed at
fast_cold, and a gmin of 1e-10 (set for every run at that time) did not cure it. They
now start from zero with every supply and data source ramped up over 1 ns
while pd is held, which is also how the part powers up. With the data sources
at full level from the first instant, the BPSK receiver's input devices were
forward-biased against an unpowered vcc_mod and the run stopped at 8 ps with a
time step too small, so the data sources ramp with the supplies.

Core benches used to fail their operating point at -40 C in some runs: one of
six bpsk mismatch samples at slow_cold, four at fast_cold, and the awake
states of the stress bench at slow_cold. With the DC paths of the previous
note mended they converge at default gmin.

Macro benches timing out under load
-----------------------------------

With every bench at every corner running at once on eight cores, burst and
psat at tt passed the 20 minute time-out of the bench. A burst run alone takes
about 11 minutes, so the macro benches and the stress bench now have 30 minutes.

Keeper string with no DC path while awake
-----------------------------------------

The shared keeper string had a switch at each end, so while awake every node
inside it floated between two open switches. At -40 C the operating point
failed with a singular matrix at that node, and the first cut hid it behind a
1 Tohm shunt on every node. The string first hung from its supply with only a
bottom switch, which gave every node a DC path, but then its taps sat at vcc
while awake and, after power-down entry, lifted the middle nodes they were
meant to hold (pa_core's keep reached 2.1 V for about 1 us). The string is now
always on, at about 0.2 uA, so its taps never leave their levels, and the
shunt is gone. The same change gives each two-high stage (lo_amp, driver,
pa_core) a keeper of its own on its own supply pin, so an unequal supply can
no longer leave one device with more than half of the other supply
(bpsk_mod already had its own).

Power-down entry seen only from the settled state
-------------------------------------------------

The stress bench used to take power-down from its own operating point, the
benign end state. Entered from the awake state with the LO running (stress,
tt, 3.15 V, schematic, before the pa_core fixes), the lower stack devices of
pa_core sat at 3.15 V for tens of microseconds, the OOK pair devices at 2.5 V
and the lo_amp input device at 2.2 V, and after 60 us the collector-emitter
voltages still moved by 67 mV in 10 us. The bench now walks the entry and
counts any 1 ns mean held more than 10 ns after a mode change as DC.

Start-up device not exercised by the slow ramp
----------------------------------------------

With the ptat_ref start-up switch wired to en_b (open whenever enabled), the
startup bench still read 14 to 22 uA at every corner, because on a slow ramp
from zero the mirror gates start at ground and the core starts through them.
The start-up device matters when the reference is enabled with its supply
already up, as in every wake-up from power-down; no bench checks it without the
kick capacitors yet. The planted fault of the startup row is therefore a slip
in the delta-VBE resistor instead.

pa_core headers stayed on after the divider bottoms opened
------------------------------------------------------------

Entered from the awake state, the lower stack device sat at 2.3 to 2.4 V for
tens of microseconds. A 1 um inverter drove about 1.3 pF of header gates, so
the headers stayed on for about 13 ns after the divider bottoms had opened
and pulled the upper base towards the rail, and the NMOS-only switch on the
upper base could not pass the mid-supply tap. The headers now take en_b from
three tapered inverters, the divider bottoms take en_d one inverter later,
and the upper base has a transmission gate (XMKU, XMKUB). Every cascode,
tail and replica-diode node also got a small switch to a defined level while
off, because they had no DC path and drifted for tens of microseconds. The
switches on the cascode side close on the delayed en_bl, after XMSUC has
turned the cascodes off, because closing them with the headers drained the
upper base to 0.2 V.

Keeper tap lifted the middle nodes after power-down entry
---------------------------------------------------------

The keeper string hangs from vcc with only a bottom switch, so while awake
its taps sit at vcc. After the entry the string's own charge lifted keep, and
with it both middle nodes and the upper base, to 2.1 V for about a
microsecond. XRKA (100 kohm rhigh) now ties keep to mid_p while awake, so the
tap already sits near vcc/2 when the switches close. The lower devices now
stay at or below 1.59 V from 10 ns after the entry. The upper devices still
see up to 1.9 V for about 0.5 us while the keeper recharges the middle nodes
from the dip of the turn-off (stress, power-down entry, tt, 3.15 V,
schematic).

pa_core drew 2.5 times its on current at wake-up
------------------------------------------------

In power-down the loop node h sits at 0 V, so MG was off when the rails came
up, n3 rose to the rail and the follower drove the stack at 97 to 136 mA
until the loop caught up. The OOK tails hung on h, so OOK-off could not cut
the stack either. The tails are now a PTAT mirror of the replica (XQRT into
XMPM1, XMPM2 and XMTD), XMGS holds n3 low through the cascode for about 3 ns
after en rises, ibias is held low while off (XMIB) so QI starts from
cut-off, and CH, CGB and CTG return to vccr so h, gb and tg come up with the
rail. A weak pull-down on the header gates (XMNI3) spreads the rail inrush
over a nanosecond. With OOK held off the peak vcc_pa current during wake is
0.59 to 0.78 of the on current (wake, tt, slow_cold, fast_cold, schematic).

pa_core bias loop with 26 degrees of phase margin
-------------------------------------------------

The replica loop (QI, h, MGR, n3r, QFR, vbr, QREP) was compensated by a bare
Miller capacitor. Opened at the gate of XMGR by double injection it had
36 degrees at tt and 26 at fast_cold. A 2.6 kohm nulling resistor (XRZ) in
series with a smaller CC, and RI at 5 kohm, give 73 to 85 degrees at the four
corners with about 30 dB of gain margin.

pa_core OOK rise waited hundreds of picoseconds at slow_cold
------------------------------------------------------------

The OOK divider's speed-up capacitor was about half what the divider ratio
needs, so the pair stayed partly steered for nanoseconds and n3, vb and the
upper base crept towards their on levels. Several smaller faults hid behind
it: the cascode gates on ub added about 200 fF to the upper base and kicked
it at every edge, an NMOS cascode in the dummy branch lagged the n3 branch by
40 ps and stepped vccr, MG ran at the edge of triode so n3 followed every
vccr movement, and the follower sat in quasi-saturation on its 1.6 VBE
clamp. The speed-up capacitor is now 7 um square on a divider of about a
third the impedance, the cascodes take their bases from decoupled 0.9 and
0.75 vccr references, the dummy cascode is an npn (XQCD), gb is 1.85 VBE,
the clamp is 2 VBE, RL is halved and the upper-base divider has half the
source impedance. The rise after a long off is 42 ps at tt and 55 ps at
slow_hot (settle, schematic).

Cascode gate reference and a start-up failure at slow_hot
---------------------------------------------------------

With the QD cascode gate at 0.75 vccr and a 20 um device, QD sat close to
saturation at 85 C, and the ook and psat benches at slow_hot stopped at
their first time step (reported in the BPSK receiver, xbufb.xq2). A wider
QD cascode (60 um) gives QD room and both benches run. Raising that gate to
0.9 vccr instead also let them run but slowed the OOK rise at slow_hot by
5 ps.

bpsk_mod tail device at 2.2 V after power-down entry
----------------------------------------------------

With the tail mirror's emitter held at vss in power-down, the tail device's
collector-emitter voltage is the keeper tap's level, and bpsk_mod's own
keeper string still had a bottom switch, so its tap sat at vcc while awake.
After the entry the tail read a held mean of 2.2 to 2.3 V for microseconds
(stress, entry, tt and slow_hot, 3.15 V, schematic). The string is now always
on, like the stage keepers, at about 0.2 uA that it drew in power-down
anyway, so the tap sits at 0.46 vcc before the entry.

pa_core clamp device at 2 VBE
-----------------------------

The follower's collector clamp was a VBE multiplier, so its one device held
2 VBE across it: 1.74 V at tt and 1.79 V at fast_cold with OOK off (stress,
ook_off, 3.15 V, schematic). It is now two diode-connected devices in
series, each at one VBE, with the same clamp level.

pa_core middle nodes after power-down entry
-------------------------------------------

The middle nodes dip to about 0.95 V in the first nanoseconds of the entry
and the keeper, a string of a few hundred kilohms through 0.3 um switches,
took microseconds to bring them back: the upper devices read a held mean of
2.06 V at slow_hot (stress, entry, 3.15 V, schematic). The hold divider
(27 kohm a side) now stays on for about 40 ns after the entry: en_s is
charged at once by MSP when awake and falls through a 250 kohm, 100 fF RC
in power-down, and three inverters square it up for MHB and MPH. When the
divider's ends opened, the charge left on vcch (at vcc) and hold_bot (at
vss) moved the middle nodes by up to 0.3 V, so MHB is sized to balance
MPH's drain charge, the keeper tap got a 5 pF reservoir (CK) that takes the
rest, and the keeper switches are 2 um. XRKA, which tied the tap to mid_p
while awake, is gone: with the always-on keeper the tap already sits at
vcc/2, and through XRKA the reservoir charged to the on-state middle level
of 1.52 V. The worst held mean after the entry is 1.592 V at slow_hot (stress
entry run for 200 ns by hand, schematic).

pa_core middle node with OOK off
--------------------------------

At 3.15 V the two stack devices share the supply, so both stay under 1.6 V
only if the middle node lies between 1.55 and 1.60 V. With OOK off it sits at
1.557 V at fast_cold but 1.621 V at tt, 1.628 V at slow_hot and 1.637 V at
slow_cold (stress, ook_off, schematic): the upper device's base stays 0.5 to
0.6 V above the middle node and sources a few microamps into the 27 kohm
hold divider. A divider four times stronger gave 1.609 V at tt and 1.595 V
at slow_hot, and with its ratio lowered to 0.497 as well 1.603 V and
1.585 V, which would take fast_cold below 1.55 V. Neither is kept; the row
stays pending until the upper base is taken lower with OOK off or the
middle node is held actively.

Stress bench: the LO switched on at full amplitude
--------------------------------------------------

The held states started from an operating point without LO and switched the
LO on at full amplitude in one cycle, which kicked the upper stack device to
3.27 V at fast_cold about 45 ps in, 0.45 V above its steady peak (stress,
plus, schematic). A source does not do that in a link, so the LO now ramps
up over 0.2 ns in every stress run, and the peak is still taken over the
whole run.

Stress bench: wake-up and edges in one run
------------------------------------------

The wake-up run went on into four OOK edges with BPSK flips at 16.5 ns and
stopped with a time step too small at 16.68 ns, at tt in the data_buf input
device and at slow_cold in a pa_core OOK cascode; moving one data edge by
8 ps let it finish, so the stop was not a physical event. The edges now run
from the awake operating point in a run of their own, as in the settle
bench, and the wake-up run ends at 16 ns.

pa_core upper device above 3.2 V at fast_cold
---------------------------------------------

At fast_cold the upper stack device peaked at 3.22 V about 60 ps after an OOK
rise that followed a 200 ps off, and at 3.18 V with the minus state held
(stress, edges and minus, 3.15 V, schematic). Three attempts, each run on
both: the upper-base capacitors CUBp and CUBn from 5 to 8 um (3.11 V held,
3.22 V at the edge), 12 um (3.03 V, 3.21 V), and 8 um with RU1 from 3.4 to
2.9 um, which sets the upper base about 50 mV higher (3.04 V, 3.15 V). The
last is kept. It costs 0.16 dB of Psat at tt (12.90 dBm), 1.5 to 2.4 ps of
OOK rise at the slow corners (58.7 ps at slow_cold, 61.5 ps at slow_hot) and
lifts the OOK-off middle node by about 50 mV (1.674 V at tt, 1.680 V at
slow_cold), which moves the pending vce_dc row further out; the upper base's
OOK step is what both rows wait on (settle, psat and stress, schematic).

bpsk_mod tail device lifted again after power-down entry
--------------------------------------------------------

With its keeper always on, the bpsk_mod tail still read a held mean of 1.63
to 1.65 V after the entry (stress, entry, tt, slow_cold and fast_cold, 3.15 V,
schematic): the LO bias capacitor C2 (about 0.6 pF at 1.67 V) and the tail
hand their charge to the tap through M15 and M14, and the tap is a string of
about 4 Mohm. A 5 pF reservoir on the tap (CKT) takes that charge with a
step of about 20 mV; the worst held mean after the entry at fast_cold is then
1.593 V, in pa_core (stress entry run for 200 ns by hand, schematic).

pa_core clamp node floating in power-down
-----------------------------------------

With the clamp as two diodes, the clamp node cq had no DC path in power-down
(its feed resistor hangs from a header that is off), and at fast_hot_low it
still moved 23 mV in the last 10 us of the 60 us entry hold, so the stress
bench stopped (make crossed, stress, schematic). MSCQ now holds it at vss in
power-down; the entry then settles to 7 mV in its last 10 us there.

pa_core lost 2.7 dB of Psat when first extracted
------------------------------------------------

The first drawing of pa_core ran every stack net on a 1.0 to 1.2 um metal3
trunk 0.5 um from its neighbour. Extracted, each collector carried 33 fF of
wiring (15 fF of it to the middle node beside it), each middle node 38 fF and
each base 24 fF (10 fF to the emitter trunk), against the 2 to 5 fF that the
schematic had estimated. Psat at tt fell from 12.9 to 10.2 dBm (psat, tt,
extracted). Runs of the same deck with the extracted capacitors edited showed
where it went: without the output caps CO, 11.7 dBm; halving the wiring on the
collectors, the bases or the middle nodes gave back 0.9, 0.4 and 0.7 dB.

The trunks are now 0.5 to 0.8 um wide, the collector trunk sits 2 um from the
middle node's, the base trunk 2 um from the emitter and upper-base trunks, and
the input and output ports end at the array instead of running to the cell
edge. CO (3.7 um MIM on each collector) is gone, because the collector straps
now supply the shunt capacitance that it gave xfmr_out. Psat at tt is 12.88 dBm
on the extracted stage (psat, tt, extracted, commit c6ed855).

pa_core ballast resistor shorter than the kit draws
---------------------------------------------------

The ballast was 20 um by 0.4 um of rppd, but the kit's rppd PCell draws no
body shorter than 0.5 um. It is now 25 um by 0.5 um, the same squares and so
the same resistance apart from the contact term.

OOK-off left the extracted stage partly on at fast_cold
-------------------------------------------------------

With pa_core extracted, the OOK on/off ratio fell to 5.7 dB at fast_cold and
86 GHz (24.7 dB at tt and 84 GHz, against 64.6 dB on the schematic), and the
burst at fast_cold decided two 0 symbols wrongly: after the OOK fall the
output stayed at a third of its on amplitude for the rest of the window (ook
and burst, fast_cold, extracted, CI run of commit 7b5318f). The same deck with
pa_core's extracted capacitors removed turned off within 50 ps (40.9 dB), and
removing them a net group at a time gave back only part of it each, so no one
strap was to blame. The on/off ratio was worst at 86 GHz and best at 81 GHz.
The bases' 24 fF of wiring each had moved the interstage resonance, and with
the stack off the larger LO swing on its bases kept it conducting on the
peaks.

xfmr_drv's secondary was sized for the schematic (ls = 2 lp = 100 pH). At
70 pH the on/off ratio at fast_cold reads 41.3, 35.2 and 32.6 dB at 81, 84
and 86 GHz, 39.4 dB at tt and 84 GHz, and Psat rises to 13.11 dBm at tt, 8.66
dBm at slow_cold and 10.83 dBm at slow_hot (ook and psat, edited copies of the
CI decks, extracted). 78 pH left only 23.4 dB at fast_cold and 86 GHz.

The 70 pH secondary has a cost that the single-corner runs above did not
show. In the next CI run (commit a259cfa) the first + or - burst symbol after
a 0 reached only 0.579 (slow_hot) and 0.624 (slow_cold) of the steady
amplitude along the held +, against 0.78 with 100 pH, because the OOK rise
at the slow corners got slower (96.7 ps at slow_hot). Every symbol is still
decided right; the project's on-share row is pending with the OOK settling
row that shares its cause.

Sequencer enables all at once after a power-up with pd low
----------------------------------------------------------

When the supplies come up with pd already low, no clear reaches the
sequencer, and it starts from whatever state its flip-flops took. The count
was held at zero only while sync_run was low, and each enable decoded the
count on its own. From sync_first and sync_run high with a count of 29, for
example, en_bias, en_drive, en_out and ready all rose on the first clock
edge (seed 3 of the seq bench). From sync_first low and sync_run high the
enables came up on the first edge and fell on the next, when sync_run took
the low sync_first, before the sequence started over. 15 of the bench's 32
seeds with pd low failed this way, and every seed with pd high passed.

Each enable now waits for both synchroniser stages and for every enable ahead
of it. The edges after a release are unchanged (3, 5, 7 and 19), every seed
with pd low reaches the awake state by edge 19 with its enables in order, and
the sequencer grew from 39 to 43 cells (setup slack 0.639 ns, hold slack
0.092 ns, no routing violation in the routed flow).

Note that the order is all the logic can promise without a clear. A state
that looks like a running sequence (both synchroniser stages and en_bias,
en_drive and en_out high, count 16) still raises ready on the first edge,
before the blocks have settled. The settle time behind ready holds only when
pd is high while the supplies come up and is then released.

Link model: an OOK fall timed through a BPSK flip
-------------------------------------------------

The model bench's first core run played the link's own pattern before the
OOK fall, a BPSK flip 25 ps ahead of it. The fall's first-order fit then read
no delay at all (11.7 ps time constant, delay clipped at zero), because the
envelope dip of the flip had started the fall before the OOK edge (model
bench, tt, pa_core extracted, first cut). The model multiplies the two paths,
so it adds that dip itself and counted it twice. The core run now times each
path alone: the flips with OOK held on, and the fall from a + that has been
held for 250 ps. The fall then reads 11.9 ps with a 24.4 ps delay (model
bench, tt, pa_core extracted).

Start-up bench stalled at fast_cold after a redrawing
-----------------------------------------------------

With level_shift redrawn as a wired diagram, its netlist held the same
devices in another order, and the startup bench at fast_cold stopped at
5.7 us of its 10 us supply ramp with "Timestep too small" in one of the
bench's replica diodes (CI run of commit 70f6d0f). The old device order ran
to the end (17.05 uA). The diodes are npn13G2 with self-heating, near zero
current at -40 C at that point of the ramp, where ngspice's step control is
known to stall. The bench now limits the step to 5 ns. With that, both
device orders give 17.05 uA at fast_cold, the other corners read as before
(20.01, 14.20 and 21.77 uA at tt, slow_cold and slow_hot), and the planted
ptat_ref resistor slip still reads 1.4 to 2.2 uA at every corner (the CI
decks of that run, edited and rerun outside CI).
