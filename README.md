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

Every figure below is from the schematic netlists (no block is drawn yet),
from the CI run of `make check` on commit 28243ea at the four locked corners
(tt: 3.0 V, 27 C; slow_cold: ss, 2.85 V, -40 C; slow_hot: ss, 2.85 V, 85 C;
fast_cold: ff, 3.15 V, -40 C; the stress bench at 3.15 V), and names the bench
that made it. The worst column is the worst over every run of this circuit;
the full table is written by `make check` into
`build/signoff/majpdac/spec/table.md`. Rows not yet met are listed in
`signoff/pending` with their figures and attempts.

| Figure | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| Burst symbols wrong, 10 Gbaud | 0 | 0 | 0 at every corner | burst |
| Worst + or - burst symbol along the held + (project row) | at least 0.7 | 0.973 | 0.884 (slow_hot) | burst |
| Largest 0 burst symbol (project row) | at most 0.1 | 0.006 | 0.018 (fast_cold) | burst |
| Psat at 84 GHz | at least 5 dBm | 12.90 dBm | 7.58 dBm (slow_cold) | psat |
| DC power at Psat | at most 350 mW | 341.5 mW; about 3 mW more after 26 ns of LO | judged at tt only | psat, psat-long |
| OOK on/off, 81 to 86 GHz | at least 20 dB | 64.6 dB at 84 GHz | 29.8 dB (fast_cold, 86 GHz) | ook |
| BPSK phase error, six mismatch samples | at most 15 deg | 3.52 deg | 6.64 deg (fast_cold, sample 4) | bpsk |
| OOK envelope settling | at most 50 ps | 43.5 ps | 61.5 ps (slow_hot), not met | settle |
| BPSK flip settling within 10 deg (project row) | at most 50 ps | 67.4 ps | 85.8 ps (fast_cold), not met | settle |
| Wake-up to 2% | at most 40 ns | 28.2 ns | 31.1 ns (slow_hot) | wake |
| Power-down current at 85 C | at most 2 uA | 0.65 uA | 1.18 uA (fast_cold) | pdcur |
| DC collector-emitter voltage at 3.15 V | at most 1.6 V | 1.676 V | 1.680 V (slow_cold), not met | stress |
| Peak collector-emitter voltage at 3.15 V | at most 3.2 V | 2.86 V | 3.14 V (fast_cold) | stress |
| LO amplifier mu-factor, 1 to 300 GHz | at least 1 | 1.41 | 1.33 (fast_cold) | stab |
| Least bias-loop phase margin | at least 45 deg | 68.6 deg | 66.4 deg (fast_cold) | loops |
| Reference current after a slow ramp | at least 5 uA | 20.0 uA | 14.2 uA (slow_cold) | startup |
| Output-stage peak PAE (stretch) | at least 10% | 9.9% | 8.3% (slow_hot) | pae |
| Sequencer testbench failures, unknowns after reset | 0, 0 | 0, 0 | runs once | seq |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 0.70 ns, 0.071 ns | flow's slow and fast corners | flow |

The previous cut's worst BPSK phase error was 9.43 degrees (fast_cold,
sample 2); the circuit has changed since, and no run of this one has read
more than 6.64 degrees. One change followed that CI run: a power-down hold
switch on the pa_core clamp node (MSCQ), found at a crossed corner; wake at
tt (28.2 ns), pdcur at fast_cold (1.18 uA) and stress at tt (1.676 V,
2.86 V) were run again with it and read as before.

## Using it

    make            # Python packages if missing, netlists from the xschem schematics, sequencer gates, pa_core's GDS
    make burst      # the ten-symbol burst at tt, demodulated, with doc/burst_tt.png
    make check      # tests, then signoff on every configuration, then signoff/pending
    make layout-png # doc/pa_core_layout.png from the GDS that make builds

`make check` is what CI runs (`.ci/run`). The tools it needs are ngspice,
xschem, Magic, netgen, Yosys, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3, a Python with KLayout's module in `$PYTHON_EXE`, and
`signoff`, the project's sign-off command. The Python packages that the
project imports are listed in `requirements.txt`, and every make target above
installs them with pip when they are missing. `make flow` runs the sequencer
through the PDK's OpenROAD flow in `$FLOW_HOME`. Two records are too long for
CI and are kept in doc/verification.rst: `make crossed` runs each block's
benches at the crossed corners, and `make psat-long` runs the Psat bench for
26 ns of LO at every corner.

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
| majpdac/ | measurements (envelope, demodulator, settling, phase, power, stress) |
| tests/ | tests of the measurements, the bench decks and the netlist writer |
| signoff/ | configuration, the copied locked limits and the pending list |
| doc/ | design, verification, design review and design notes |
