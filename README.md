# Crabgap

Crabgap is a power-gated 600 mV reference macro for IHP SG13G2. It runs from one analog
supply of 1.14 to 1.32 V, drives a buffered VREF into 5 pF, and is woken by a small
SystemVerilog sequencer that releases a start-up kick, precharges the output and then raises
READY. The core is a two-current bandgap: a PTAT current dVBE/R1 from a 16:128 npn13G2 pair
and a CTAT current VBE/R2 are summed in one rppd string R3, so

    VREF = (R3/R1) * dVBE + (R3/R2) * VBE1

depends on resistor ratios and sits well below the 1.2 V of a classic bandgap. A 5-bit code
picks one of 32 taps of R3 (steps of about 0.5%, 16 nominal), and a two-stage Miller
follower buffers the tap. A second buffer gives VREF1V0 = 5/3 of the tap, 1.000 V into 5 pF,
from the next wake on while the pin EN1V0 is 1. Its feedback string has a fine tap of its own,
TRIM1V0[2:0] (about 0.23% a step, 4 nominal), which the measurement script sets after the R3
code.

```
 VDDA ──┬───────────────┬──────────────┬───────────────────────┬──────────────┐
        │ GP (PTAT)     │ GC (CTAT)    │ PTAT copies, GCAS     │              │
  ┌─────┴───────────────┴──────────────┴─────┐                 │              │
  │ crabgap_core                             │           crabgap_buf ──── VREF (5 pF)
  │  cascoded PMOS mirrors: legs A B | C |   │            ^  ^   two-stage Miller
  │  output | bias copies                    │            |  PRE  follower
  │  npn Q1 (16) : Q2 (128) R1 R2 R3 string  │            |
  └──┬──VA──VB──────VA──VC────────T0..T31────┘            |
     │   │            │            │                      |
  crabgap_ota      crabgap_ota   crabgap_trim ── VTAP ────┤
   (OTA1, PTAT)    (OTA2, CTAT)     ^ TRIM[4:0]           └── crabgap_buf1v0 ── VREF1V0 (5 pF)
                                                                gain 5/3, TRIM1V0[2:0]
     ^                ^
  crabgap_startup: trickle bias, detector, kick on GP, GC preset ──► ALIVE
     ^ KICK                  EN, EN_N, KICK, PRE re-driven on VDDA in crabgap_analog
 VDDD ── crabgap_seq (SystemVerilog, sg13g2 std cells):  CLK, PD, ALIVE, EN1V0 ─► EN, KICK, PRE, READY, EN1V0_ON
```

## Results

The figures below are from one complete CI run, `.ci/run` on a clean clone of commit 6836c80
with an empty HOME (`make build`, then `make test`), pinned to two cores with `taskset -c 0,1`
under ../shared/tools/cpu-profile on an otherwise idle machine (2026-12-27 09:32 to 09:59
UTC). It ended `274 passed, 0 failed`, with SIGNOFF PASS on the six leaf configurations and
SIGNOFF OPEN on crabgap, whose one failed row (wake_dip at ss_cold) is in signoff/pending, in
26.9 min of wall time and 51.5 CPU-minutes in all, 47.7 of them in ngspice, within the CI
budget of 65 minutes and 120 CPU-minutes on two cores (doc/design_notes.rst, Profile with
the repairs, and Profile of CI on an idle machine for the profile by bench). signoff wrote the figures to
build/signoff/CONFIG/spec/values.csv. All are ngspice 45 runs with the kit's models, except
the model, sequencer and flow rows, which are Icarus and OpenROAD runs of the same CI run.
doc/datasheet.rst has the same figures with the mismatch, crossing and model records and the
plots.

Netlists: every row of crabgap.toml simulates all five analog leaves and the second buffer
as drawn and extracted. The core is the project's netlist of `make pex` (matched to the
schematic by the pex check of crabgap_core.toml), and the other leaves are signoff's own
extractions of their GDS. The wake and start-up benches also run the sequencer as the kit's
std-cell transistors from its Yosys netlist, which is not drawn with the leaves. signoff's
values.csv labels the start-up rows "schematic" for that reason, but it labels the wake's rows
"configured", since the wake is a command bench that includes the sequencer's netlist itself.
Each leaf's own configuration judges its row on its extraction with the other leaves as the
deck includes them (the core as drawn, the others as schematics). Each row names its bench;
one bench at one corner is `signoff sim signoff/crabgap.toml BENCH --corner CORNER`.

The wake bench wakes the macro twice at each corner, first with EN1V0 at 1 and then, after a
1 us power-down in which EN1V0 falls, with EN1V0 at 0. VREF's wake rows are the worse of the
two, each against the running value of crabgap_analog in its own mode. The trim bench searches
both codes with both outputs on, from operating points of crabgap_analog: the string taps do
not move with either code, so one run predicts both outputs at every pair of codes, the next
run takes the predicted pair, and the figures are that run's values.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Box TC, 0 to 85 C, mid code (worst supply) | at most 80 ppm/C | 2.76 | 16.38 | 9.09 | tc |
| Box TC, 30 mismatch samples (worst) | at most 120 ppm/C | 43.62 (sample 9) |  |  | tc |
| Box TC of the core alone (worst supply, row core_tc_box of crabgap_core.toml) | at most 80 ppm/C | 2.67 | 16.39 | 8.62 | tc (core deck) |
| Error after the R3 code search, 27 C, both outputs on | at most 0.4 % | 0.0986 | 0.1290 | 0.1156 | trim |
| Error after the R3 code search, trim leaf drawn (row trim_trimmed_error of crabgap_trim.toml) | at most 0.4 % | 0.0985 | 0.1289 | 0.1161 | trim (trim config) |
| Error after the R3 code search, 30 mismatch samples (worst) | at most 0.4 % | 0.2292 (sample 9) |  |  | trim |
| VREF1V0 error after the R3 and TRIM1V0 searches, 27 C (project row vref1v0_level) | at most 0.5 % | 0.0867 | 0.0957 | 0.1067 | trim |
| VREF1V0 error after both searches, 30 mismatch samples (worst) | at most 0.5 % | 0.1281 (sample 9) |  |  | trim |
| Line, 1.14 to 1.32 V, 27 C | at most 2 mV | 0.347 | 0.447 | 0.271 | line |
| VREF1V0 line, 1.14 to 1.32 V, 27 C (project row) | at most 3.3 mV | 0.521 | 0.657 | 0.418 | line1v0 |
| PSRR at 10 kHz, 5 pF | at least 40 dB | 43.59 | 41.97 | 45.51 | psrr |
| VREF1V0 PSRR at 10 kHz, 5 pF (project row) | at least 40 dB | 42.79 | 41.11 | 45.34 | psrr1v0 |
| VREF1V0 box TC, 0 to 85 C, mid codes (worst supply, project row) | at most 80 ppm/C | 5.14 | 13.18 | 11.99 | tc1v0 |
| VREF settled within 0.5 % after PD falls (worse of two wakes) | at most 5 us | 2.30 | 2.61 | 2.02 | wake |
| READY after PD falls | at most 5 us | 3.925 | 3.925 | 3.925 | wake |
| VREF at READY against its running value (worse of two wakes) | at most 0.5 % | 0.0021 | 0.0111 | 0.0007 | wake |
| VREF1V0 at READY against its running value (project row) | at most 0.5 % | 0.0015 | 0.0006 | 0.0004 | wake |
| VREF at the end of each wake against its running value (project row, SR-1) | at most 0.5 % | 0.0009 | 0.0002 | 0.0005 | wake |
| VREF settled within 0.5 % in the second wake, EN1V0 at 0, after a short PD (project row, SR-2) | at most 5 us | 2.25 | 2.51 | 2.02 | wake |
| ALIVE in the short PD between the two wakes (project row, SR-2), V | -0.05 to 0.1 V | 4.8e-06 | 5.3e-06 | 5.6e-06 | wake |
| VREF before PRE falls against VDDA/2 (project row precharge_level, RV-5) | at most 5 % | 0.60 | 3.53 | 0.13 | wake |
| VREF's lowest value after PRE ends, below its running value (project row wake_dip, RV-19; pending at ss_cold) | at most 3 % | 1.34 | 9.46 | 0.0015 | wake |
| Settled VREF, mid code (row at tt only) | 594 to 606 mV | 596.64 |  |  | wake |
| Supply current, EN1V0 at 0 (VDDA and VDDD; row at tt only) | at most 40 uA | 35.00 |  |  | wake |
| Supply current with both outputs (project row at tt only) | at most 55 uA | 50.99 |  |  | wake |
| VDDA current in power-down, EN1V0 at 1 (row at ff_hot only) | at most 200 nA |  |  | 141.5 | wake |
| Sequencer's VDDD current in power-down, CLK running (project row at ff_hot only, RV-17) | at most 1.5 uA |  |  | 0.771 | wake |
| Buffer phase margin, 5 pF, double injection | at least 60 deg | 78.6 | 92.2 | 72.2 | bufloop |
| Buffer phase margin, buffer config (row buf_phase_margin of crabgap_buf.toml) | at least 60 deg | 78.5 | 92.1 | 72.2 | bufloop (buffer config) |
| Second buffer phase margin, 5 pF (project row) | at least 60 deg | 65.2 | 64.9 | 65.0 | bufloop1v0 |
| Second buffer phase margin, its own configuration (buf1v0_phase_margin) | at least 60 deg | 65.1 | 64.9 | 65.0 | bufloop1v0 (its config) |
| VREF1V0 overshoot on a 10 mV input step, worse edge (project row vref1v0_step_overshoot, RV-16) | at most 5 % | 3.60 | 3.66 | 1.91 | step |
| PTAT loop phase margin, double injection | at least 45 deg | 83.0 | 83.0 | 82.6 | coreloop |
| CTAT loop phase margin, double injection | at least 45 deg | 66.8 | 67.7 | 67.4 | coreloop |
| CTAT loop phase margin, OTA config (row ota_ctat_loop_phase_margin of crabgap_ota.toml) | at least 45 deg | 66.8 | 67.7 | 67.4 | coreloop (OTA config) |
| VREF 20 us after PD falls, no clock, supply ramped from 0 V | 552 to 648 mV | 596.7 | 598.9 | 594.8 | startup |
| VREF 20 us after PD falls, start-up config (row startup_core_startup of crabgap_startup.toml) | 552 to 648 mV | 596.7 | 598.9 | 594.8 | startup (start-up config) |
| Noise, 10 Hz to 100 kHz, estimated from .noise (stretch) | at most 150 uV rms | 154.31 |  |  | noise |
| Real-number model against transistors, worst over 0 to 85 C | at most 1 mV | 0.0450 | 0.0775 | 0.0292 | model |
| Model's VREF1V0 against transistors, 0 to 85 C (project row) | at most 1 mV | 0.0758 | 0.1277 | 0.0534 | model |
| Real-number model's box TC, 0 to 85 C (project row model_tc_box, RV-8) | at most 80 ppm/C | 3.58 | 18.19 | 9.18 | model |
| Sequencer bench failures, of its checks (Icarus, RTL and model) | none | 0 |  |  | seq |
| Sequencer bench checks | at least 20 | 72 |  |  | seq |
| Sequencer outputs unknown after reset (Icarus) | none | 0 |  |  | seq |
| Sequencer flow: violations after routing, 5 % derate | none | 0 |  |  | flow |
| Sequencer flow: worst setup and hold slack, slow corner | at least 0 ns | 8.687, 0.440 |  |  | flow |
| Sequencer flow: worst setup and hold slack, fast corner | at least 0 ns | 9.428, 0.153 |  |  | flow |

The wake bench also printed the core's own settling time to 0.2 % (2.54, 2.85 and 2.23 us at
tt, ss_cold and ff_hot), the sequencer's VDDD current after READY (0.152, 0.108 and 0.874 uA)
and in power-down with the clock running (0.150, 0.107 and 0.771 uA), GC against its running
value as KICK ends (-43, +61 and -6 mV in the first wake), and VREF1V0's peak during the wake
(1151, 1087 and 1264 mV), which follows VTAP's own overshoot as the core starts. The step
bench printed the 100 mV edges and VREF's figures as well (datasheet, Step response). The
planted circuit faults were caught as planned: ota1_enable_swapped by line_regulation,
r1_units_miscounted by the model's own TC row model_tc_box and buf1v0_string_unit_skipped by
vref1v0_level, the logic fault alive_drop_holds_count by the sequencer bench, and the layout
fault leg_b_drain_on_va and the netlist fault r2_units_miscounted of crabgap_core.toml by
LVS. The noise stretch row is 154.31 uV, over its 150 uV goal, and gates nothing
(signoff/pending).

The start-up block now presets GC from a short PTAT mirror, so the CTAT loop no longer slews
after KICK: wake_settle at ss_cold went from 3.50 to 2.61 us, and VREF no longer falls below
the level that PRE leaves (RV-19). The dip row wake_dip is still missed at ss_cold, since
PRE's VDDA/2 at 1.14 V is itself 8 % under the running VREF there, and ss_cold's 2.61 us is
over the 2.5 us that the repair aims at, as GC still lands 61 mV high on the drawn block
(signoff/pending). The second buffer's cascodes take a bias of their own instead of VTAP
through a switch, and sinks of their own keep them on through fast edges, so VREF1V0 no
longer rings (RV-15, RV-16): the 10 mV step's overshoot went from 39.6 to 3.6 % at tt. With
the second buffer off, VREF's box TC at ff_hot went from 11.69 to 9.09 ppm/C, the figure
without the buffer on today's leaves (design notes, Cascode bias of the second buffer). The
CTAT loop margin rose from 49.9 to 66.9 deg (RV-10) with a larger compensation capacitor on
GC, and the npn array's 16 and 128 instances took the standard deviation of the box TC over
300 mismatch samples from 19.9 to 13.39 ppm/C (RV-7, `make mc`). The crossings, the review
cases DR-3, DR-8 and DR-9 and the mismatch runs are tabulated in doc/design_notes.rst,
Corners outside CI, with what was not run again on the drawn leaves.

## Layout

Every analog leaf is drawn by a short Magic script in layout/ (crabgap_core.tcl, crabgap_ota.tcl,
crabgap_buf.tcl, crabgap_buf1v0.tcl, crabgap_startup.tcl and crabgap_trim.tcl), run headless by
`make layout`. Each
places the devices of its netlist from the kit's generators, the npn13G2 from the kit's own GDS,
and wires them with straight straps on the shared procedures of layout/draw.tcl. The matching is
written as pattern tables, and each script stops the build when a table's unit count or
centroid is wrong:

| Leaf | Pattern |
|---|---|
| crabgap_core, npn | 14 x 14 sites: Q1's 16 units as a block at the centre, Q2's 128 around them, a ring of dummies on VSS, substrate ties between the rows |
| crabgap_core, rppd | 4 rows of 72 identical 2 x 18 um units (R1 12, R2 94, R3 174), rows 2 and 3 the reverse of rows 1 and 0 so that R1, R2 and R3 share one centroid, a dummy at both ends of each row |
| crabgap_core, PMOS mirrors | one row `dABCXOXdCOCXBAd`: legs A and B, the PTAT copies (O), leg C and the CTAT copies (X) share one centroid, with dummies (d); the bias copies follow |
| crabgap_ota | input pair `dABBAABBAd` with a dummy finger at each end, load `d34d` side by side; one cell for both loops |
| crabgap_buf | input pair `dABBAABBAd`, mirror `d34d`, output stage and its replica `66666rrrrr66666` in one row, Cc one cmim, the divider's two rhigh halves side by side |
| crabgap_buf1v0 | input pair `dABBAABBAd`, its cascodes `CDDCCDDCCDDCCDDC`, mirror `d33334444d`, the cascode bias's mirror `QPQ` on one centroid; the feedback string `dLLULULULULULULLd` in one row, so that the 6 units above the tap (U) and the 9 below (L) share one centroid, with the 10 fine segments beside it, and the cascode bias's 21 rhigh units in a row of their own with a dummy at each end |
| crabgap_startup | one PMOS and one NMOS row; the detector at the end where IB_DET enters |
| crabgap_trim | the decoder, then the four group switches beside VTAP, then the 32 tap gates in a row along the tap lines |

| Leaf | Area (um2) | Own configuration and its row on the extraction |
|---|---|---|
| crabgap_core | 74374 | signoff/crabgap_core.toml, core_tc_box |
| crabgap_ota | 1779 | signoff/crabgap_ota.toml, ota_ctat_loop_phase_margin |
| crabgap_buf | 10781 | signoff/crabgap_buf.toml, buf_phase_margin |
| crabgap_buf1v0 | 40897 | signoff/crabgap_buf1v0.toml, buf1v0_phase_margin (a project row) |
| crabgap_startup | 2948 | signoff/crabgap_startup.toml, startup_core_startup |
| crabgap_trim | 5159 | signoff/crabgap_trim.toml, trim_trimmed_error |

The areas are BLOCK.area_um2 of the CI run above. Each leaf's own configuration signs it off
alone (zero DRC errors, LVS match, its row on the extraction at every corner), and `make
rules` measures LU.b and the wide-metal spacing on every drawn GDS with the project's own
deck. Magic's extraction leaves each resistor body as a node that only capacitors reach,
which made the transient benches about twelve times slower with the core's 289 bodies, so
the core is simulated as the project's netlist of `make pex`, in which that capacitance sits
on the resistor's terminals (doc/design_notes.rst, Extracted core runs ten times slower).
The buffer has three bodies against the core's 289 and is simulated as signoff extracts it
(doc/design_notes.rst, Resistor bodies from our own flat extraction).

![crabgap_core layout](doc/crabgap_core_layout.png)

![crabgap_buf layout](doc/crabgap_buf_layout.png)

![crabgap_buf1v0 layout](doc/crabgap_buf1v0_layout.png)

![crabgap_startup layout](doc/crabgap_startup_layout.png)

![crabgap_ota layout](doc/crabgap_ota_layout.png)

![crabgap_trim layout](doc/crabgap_trim_layout.png)

## Use

| Command | What it does |
|---|---|
| `make` | Builds everything (as `make build`), then runs the typical wake-up bench |
| `make build` | Synthesises the sequencer to kit std cells (build/crabgap_seq.spice), checks the core netlist against its generator, draws every leaf and writes the core's netlist for simulation, with no simulation; CI builds with it |
| `make test` | Runs the script tests and the own rules, then `signoff run` on each configuration in signoff/ side by side, then prints signoff/pending |
| `make layout` | Draws every leaf in Magic and writes build/layout/LEAF.gds (part of `make build`); `make layout-png` redraws the pictures doc/LEAF_layout.png |
| `make pex` | Writes the netlist of the drawn core that the configurations simulate (build/layout/crabgap_core.pex.spice, part of `make build`): Magic's extraction through `signoff extract`, with each resistor body's capacitance moved to its terminals (the bodies from our own flat extraction, layout/flat_ext.tcl) and selft=0 on the npn13G2 (layout/pex.tcl) |
| `make rules` | Measures LU.b and the wide-metal spacing rules on every drawn leaf's GDS with the project's own KLayout deck (layout/own_rules.tcl); `make test` runs it too |
| `make crossings`, `make wake-crossings` | Runs the short benches of both outputs (and the wake at two) at the crossings of process, supply and temperature that CI does not run (corners/crabgap_crossings.toml) |
| `make dr3`, `make dr8`, `make dr9` | Runs the review cases outside CI: stuck KICK and PRE flops, codes 0 and 31 at ss_cold and ff_hot, controls from a lower VDDD |
| `make mc` | Runs tc, trim (both outputs' errors after the two code searches) and psrr on 300 mismatch samples at tt and prints worst, mean and sigma |
| `make plots` | Redraws the datasheet's plots in doc/plots from the extracted core and the model (installs gnuplot-nox if it is missing) |
| `signoff sim signoff/crabgap.toml seq` | Runs the sequencer's self-checking bench around the real-number model and its reset test in Icarus (bench/seq.tcl), as `signoff run` does |
| `make flow` | Takes the sequencer through the kit's stock OpenROAD flow in build/flow and prints its routing violations, derate and worst setup and hold slack at the slow and fast corners (flow/crabgap_seq.tcl, also the bench flow) |
| `make model-records` | Fits the real-number model (model/crabgap_model.sv) with the model bench at tt, ss_cold and ff_hot, then writes VREF over every trim code and supply and two wakes to CSV files in build/model and prints a summary |

The project needs the sign-off command `signoff`, which is installed on the design machines
and judges every row of the specification from the benches. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, the list of what is not met or not built yet. It also needs ngspice 45 with
the kit's OSDI models, Yosys with read_slang, Icarus Verilog, OpenROAD with the stock ORFS flow under `$FLOW_HOME`, tclsh with tcltest, Magic, KLayout, and the IHP
SG13G2 kit under `$PDK_ROOT`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.14 to 1.32 V |
| VDDD | supply | sequencer supply, same range |
| VSS | ground | common ground |
| PD | input | 1 powers the macro down, asynchronously; must be 1 while the supplies ramp. The sequencer's flops reset on its rising edge (the clock is gated in power-down), so in RTL simulation too PD must rise after time zero |
| CLK | input | sequencer clock, 10 MHz |
| TRIM[4:0] | input | R3 tap code, static, 16 nominal |
| VREF | output | 600 mV into at most 5 pF, pulled to VSS in power-down |
| READY | output | 1 once VREF is within 0.5% of its final value, and VREF1V0 too while EN1V0 is 1 |
| EN1V0 | input | 1 turns on the second output from the next wake; 0 holds its buffer off and VREF1V0 at VSS. The sequencer takes it only while PD is 1 |
| TRIM1V0[2:0] | input | fine tap of the second output's feedback string, static, 4 nominal, about 0.23% a step, higher codes give a higher VREF1V0 |
| VREF1V0 | output | 1.000 V into at most 5 pF while EN1V0 is 1, pulled to VSS otherwise and in power-down |

## Layout of the tree

| Path | Contents |
|---|---|
| circuit/ | one leaf subcircuit a file, crabgap_analog.spice and crabgap.spice above them; crabgap_core.spice is typed out by crabgap_core.tcl |
| rtl/ | crabgap_seq.sv, its Yosys script and the converter to a SPICE netlist of kit std cells |
| model/ | the real-number model crabgap_model.sv, its testbench, the parameter fit (fit.tcl) and the datasheet records (records.tcl) |
| flow/ | the sequencer's ORFS script, its config.mk and SDC |
| plots/ | the decks and configuration that draw the datasheet's curves, and their generator plots.tcl |
| bench/ | ngspice decks, one per bench, the search of both trim codes (trim.tcl), the wake with its operating points (wake.tcl), the model bench (model.tcl) and the sequencer's testbenches with their runner (seq.tcl) |
| layout/ | the leaves' Magic scripts and their shared drawing procedures (draw.tcl), the EXTBlock, flat extraction, netlist and picture steps, and the own rule deck |
| corners/ | the crossings configuration, its runner and the mismatch summary |
| signoff/ | crabgap.toml and one configuration of each drawn leaf (crabgap_core, crabgap_ota, crabgap_buf, crabgap_startup, crabgap_trim with the locked limits they include, and crabgap_buf1v0 with its own row), and pending |
| doc/ | datasheet.rst with its plots, design_review.rst and design_notes.rst |
| tests/ | script tests, their cases and the planted faults |
