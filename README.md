# majpdac

majpdac is a 3-state power-DAC transmitter cell for E-band point-to-point
backhaul, a hard macro on IHP SG13G2. An 84 GHz LO is amplified, its phase is
set by a Gilbert-cell BPSK modulator, and a two-high stack of npn13G2 per side
either saturates or turns off, so the differential output takes the states
+Psat, 0 and -Psat at 10 Gbaud. A 500 MHz sequencer wakes the cell from
power-down in a fixed order.

```
 lo_in ─▶ lo_amp ─▶ balun_lo ─▶ bpsk_mod ─▶ xfmr_mod ─▶ driver ─▶ xfmr_drv ─▶ pa_core ─▶ xfmr_out ─▶ out_p/out_n
                                  ▲                                             ▲
 bpsk_p/n ─▶ data_buf ────────────┘                  ook_p/n ─▶ data_buf ───────┘ (both stack bases)
 clk, pd ─▶ majpdac_seq ─▶ level_shift ×4 ─▶ en_bias, en_drive, en_out, pd_keep
                         ptat_ref ─▶ PTAT current to every block      keeper ─▶ middle nodes in power-down
```

## Results

Every figure below is from the schematic netlists (no block is drawn yet) at
the typical corner (tt, 3.0 V, 27 C) unless the row says otherwise, and names
the bench that made it. The full table over the four locked corners is written
by `make check` into `build/signoff/majpdac/spec/table.md`. Rows not yet met
are listed in `signoff/pending` with their figures.

RESULTS_TABLE

## Using it

    make            # netlists from the xschem schematics, sequencer synthesis and gate netlist
    make burst      # the ten-symbol burst at tt, demodulated, with doc/burst_tt.png
    make check      # tests, then signoff on every configuration, then signoff/pending

`make check` is what CI runs (`.ci/run`). The tools it needs are ngspice,
xschem, Yosys, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command. `make
flow` runs the sequencer through the PDK's OpenROAD flow in `$FLOW_HOME`.
`make burst` also needs matplotlib for its plot.

signoff prints one verdict as its last line. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
which is the state of this first cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf block a schematic, with the reason for each size beside the device |
| spice/ | lumped transformers (passives.spice) and the two assembly levels |
| rtl/ | the wake-up sequencer and its self-checking testbench |
| flow/ | sequencer synthesis, gate netlist writer and OpenROAD flow script |
| benches/ | one ngspice deck per bench |
| majpdac/ | measurements (envelope, demodulator, settling, phase, power, stress) |
| tests/ | tests of the measurements, the bench decks and the netlist writer |
| signoff/ | configuration, the copied locked limits and the pending list |
| doc/ | design, verification, design review and design notes |
