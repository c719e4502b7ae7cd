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

pa_core, the output stage, is drawn (layout/pa_core.tcl) and every bench
that contains it simulates its extracted layout with the other blocks'
schematics. The figures below are from the CI run of `make check` on commit
3e4919f at the four locked corners (tt: 3.0 V, 27 C; slow_cold: ss, 2.85 V,
-40 C; slow_hot: ss, 2.85 V, 85 C; fast_cold: ff, 3.15 V, -40 C; the stress
and pa_drive benches at 3.15 V), and name the bench that made them. The
source column says what was simulated: extracted (pa_core from its layout,
the other blocks from their schematics), schematic (blocks without pa_core),
model (the link model of majpdac/link.py, built from block runs at the same
corner), or the logic's RTL and routed gates. The full table is written by
`make check` into `build/signoff/majpdac/spec/table.md`. Rows not yet met
are listed in `signoff/pending` with their figures and attempts.

| Figure | Limit | tt | Worst over the corners | Bench | Source |
|---|---|---|---|---|---|
| Burst symbols wrong, 10 Gbaud | 0 | 0 | 0 at every corner | burst | extracted |
| Worst + or - burst symbol along the held + (project row) | at least 0.7 | 0.707 | 0.579 (slow_hot), not met | burst | extracted |
| Largest 0 burst symbol (project row) | at most 0.1 | 0.015 | 0.017 (slow_hot) | burst | extracted |
| Psat at 84 GHz | at least 5 dBm | 13.11 dBm | 8.66 dBm (slow_cold) | psat | extracted |
| Model Psat against the transistors' | at most 1 dB | 0.19 dB | 0.29 dB (fast_cold) | model | model and extracted |
| PRBS-7 burst of 127 symbols at 10 Gbaud, wrong symbols | 0 | 0 | 0 at every corner | model | model |
| EVM at 20 Gbaud, PRBS-7 (stretch) | at most 12% | 13.3% | 33.7% (slow_cold), met at fast_cold only | model | model |
| DC power at Psat | at most 350 mW | 338.3 mW | judged at tt only | psat | extracted |
| OOK on/off, 81 to 86 GHz | at least 20 dB | 38.6 dB at 86 GHz | 32.6 dB (fast_cold, 86 GHz) | ook | extracted |
| BPSK phase error, six mismatch samples | at most 15 deg | 2.73 deg | 8.27 deg (fast_cold, sample 1) | bpsk | extracted |
| OOK envelope settling | at most 50 ps | 59.5 ps | 96.7 ps (slow_hot), not met | settle | extracted |
| BPSK flip settling within 10 deg (project row) | at most 50 ps | 69.4 ps | 79.1 ps (fast_cold), not met | settle | extracted |
| Wake-up to 2% | at most 40 ns | 28.5 ns | 32.1 ns (slow_hot) | wake | extracted |
| ready after every current has settled (project row) | at least 0 ns | 9.65 ns | 6.17 ns (slow_hot) | wake | extracted |
| Power-down current at 85 C | at most 2 uA | 0.65 uA | 1.19 uA (fast_cold) | pdcur | extracted |
| DC collector-emitter voltage at 3.15 V | at most 1.6 V | 1.648 V | 1.655 V (slow_cold), not met | stress | extracted |
| Peak collector-emitter voltage at 3.15 V | at most 3.2 V | 2.94 V | 3.07 V (fast_cold) | stress | extracted |
| pa_core alone, peak collector-emitter voltage at 3.15 V | at most 3.2 V | 2.67 V | 2.77 V (fast_cold) | pa_drive | extracted |
| LO amplifier mu-factor, 1 to 300 GHz | at least 1 | 1.41 | 1.33 (fast_cold) | stab | schematic |
| Least bias-loop phase margin | at least 45 deg | 65.9 deg | 56.6 deg (fast_cold) | loops | extracted |
| Reference current after a slow ramp | at least 5 uA | 20.0 uA | 14.2 uA (slow_cold) | startup | schematic |
| Output-stage peak PAE (stretch) | at least 10% | 10.6% | 9.3% (slow_hot) | pae | extracted |
| Sequencer testbench failures, unknowns after reset | 0, 0 | 0, 0 | runs once | seq | RTL in Icarus |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 0.639 ns, 0.092 ns | flow's slow and fast corners | flow | routed gates |

pa_core's drawn core is 58230 um2 (pa_core.area_um2, its bounding box),
drawn as in doc/pa_core_layout.png; DRC, LVS, extraction, pa_drive and the
planted layout fault pass in `signoff run signoff/pa_core.toml`. The other
blocks are not drawn. The four planted faults (a ptat_ref resistor, a quad
transistor of bpsk_mod, pa_core's ballast strap and the sequencer's count)
are each caught in `signoff run`. doc/datasheet.rst gives the ports, the
timing and the curves for an integrator.

## Using it

    make            # Python packages if missing, netlists from the xschem schematics, sequencer gates, pa_core's GDS
    make burst      # the ten-symbol burst at tt, demodulated, with doc/burst_tt.png
    make check      # tests, then signoff on every configuration, then signoff/pending
    make layout-png # doc/pa_core_layout.png from the GDS that make builds
    make plots      # the datasheet's plots in doc/, each from a run of its own under build/signoff

`make check` is what CI runs (`.ci/run`). The tools it needs are ngspice,
xschem, Magic, netgen, Yosys, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3, a Python with KLayout's module in `$PYTHON_EXE`, and
`signoff`, the project's sign-off command. The Python packages that the
project imports are listed in `requirements.txt`, and every make target above
installs them with pip when they are missing. `make flow` runs the sequencer
through the PDK's OpenROAD flow in `$FLOW_HOME`. Four records are too long
for CI and are kept in doc/verification.rst: `make crossed` runs each block's
benches at the crossed corners, `make psat-long` runs the Psat bench for
26 ns of LO at every corner, `make psat-frequency` runs the model bench from
81 to 86 GHz at tt and slow_cold, and `make evm-rate` runs the link model
from 5 to 25 Gbaud on those runs.

The plot targets are `psat-frequency`, `ook-frequency` and `wake-currents`,
which simulate, and `evm-rate` and `constellation`, which reuse those runs and
the one that `make burst` leaves. A target that simulates has a twin with
`-plot` appended that redraws from its run folder alone, and the Makefile names
the folder that each one reads. `psat-frequency` and `evm-rate` also print
their tables for the record.

signoff prints one verdict as its last line. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
which is the state of this cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf block a schematic, with the reason for each size beside the device |
| layout/ | the Magic script that draws pa_core, and the kit PCells it places |
| spice/ | lumped transformers (passives.spice) and the two assembly levels |
| rtl/ | the wake-up sequencer and its self-checking testbench |
| flow/ | sequencer synthesis, gate netlist writer and OpenROAD flow script |
| benches/ | one ngspice deck per bench |
| majpdac/ | the link model, the measurements (envelope, demodulator, settling, phase, power, stress) and the plots |
| tests/ | tests of the model, the measurements, the plots, the bench decks and the netlist writer; planted faults in tests/faults |
| signoff/ | configuration, the copied locked limits and the pending list |
| doc/ | design, verification, design review and design notes |
