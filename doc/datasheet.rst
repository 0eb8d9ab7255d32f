Crabgap datasheet
=================

Crabgap is a power-gated 600 mV voltage reference macro for IHP SG13G2. It runs from one
analog supply of 1.14 to 1.32 V and drives a buffered VREF into up to 5 pF. A small
sequencer, clocked at 10 MHz by the chip, wakes it from power-down and raises READY once
VREF has settled.

The core is a two-current bandgap. A 16:128 npn13G2 pair sets a PTAT current dVBE/R1, a
second loop sets a CTAT current VBE1/R2, and both are summed in one rppd string R3:

.. code-block:: text

   VREF = (R3/R1) * dVBE + (R3/R2) * VBE1

Since the output is set by resistor ratios, it can sit at 600 mV, well below the 1.2 V of a
classic bandgap. A 5-bit code picks one of 32 taps of R3 (about 0.5 % a step, code 16
nominal), and a two-stage Miller follower buffers the tap. The R3 code is found once per part
by a measurement script, not by on-chip logic.

A second buffer gives VREF1V0 = 5/3 of the tap, 1.000 V into up to 5 pF, while EN1V0 is 1. It
is a two-stage Miller amplifier whose feedback string of matched rhigh units sets the 5/3, so
the R3 code moves both outputs together. A fine tap of that string, TRIM1V0[2:0], takes up
what the R3 code and the two buffers' offsets leave over, in steps of about 0.23%, and the
measurement script sets it after the R3 code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog supply, 1.14 to 1.32 V
   * - VDDD
     - supply
     - sequencer supply, same range
   * - VSS
     - ground
     - common ground
   * - PD
     - input
     - 1 powers the macro down, asynchronously. It must be 1 while the supplies ramp, and its
       rising edge resets the sequencer, whose clock is gated in power-down (in RTL simulation
       too, PD must rise after time zero).
   * - CLK
     - input
     - sequencer clock, 10 MHz
   * - TRIM[4:0]
     - input
     - R3 tap code, static, 16 nominal
   * - VREF
     - output
     - 600 mV into at most 5 pF, pulled to VSS in power-down
   * - READY
     - output
     - 1 once VREF is within 0.5 % of its final value, and VREF1V0 too while EN1V0 is 1
   * - EN1V0
     - input
     - 1 turns on the second output from the next wake; 0 holds its buffer off and VREF1V0
       at VSS. The sequencer takes it only while PD is 1.
   * - TRIM1V0[2:0]
     - input
     - fine tap of the second output's feedback string, static, 4 nominal, about 0.23 % a
       step, a higher code gives a higher VREF1V0
   * - VREF1V0
     - output
     - 1.000 V into at most 5 pF while EN1V0 is 1, pulled to VSS otherwise and in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supplies (VDDA, VDDD)
     - 1.14 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Load on VREF and on VREF1V0
     - up to 5 pF each
   * - CLK
     - 10 MHz
   * - Corners of the results
     - tt (1.2 V, 27 C), ss_cold (ss MOS, wcs res, cap and hbt, 1.14 V, 0 C), ff_hot (ff MOS,
       bcs res, cap and hbt, 1.32 V, 85 C)

Wake-up
-------

While PD is high, every sequencer flop is held in reset and the analog blocks are off. When
PD falls, EN rises at once and the core's trickle bias starts. The released PD then passes
two synchroniser flops, after which the sequencer gives KICK for 4 clocks (a start-up kick
on the core) and PRE for 8 clocks, during which a VDDA/2 divider precharges VREF while the
buffer's output stage is held off. The sequencer then waits for the core's ALIVE, runs on to
a count of 38 and raises READY, which also stops its clock. The clock is stopped while PD
is high as well, since the chip's clock keeps running between frames. If ALIVE drops while it settles,
the count goes back, so READY never comes less than a full settling count after ALIVE. PD
clears everything again at once, and a second wake after a short power-down behaves as the
first.

EN1V0 is taken by a latch that is open only while PD is 1, so a change while the macro runs
takes effect at the next wake, and READY always covers both outputs. The second buffer runs
while EN is high and the latched EN1V0 is 1. It has no precharge: VREF1V0 follows VTAP up as
the core starts and settles within READY's count. On the way it follows VTAP's own overshoot
toward VDDA (1151 mV at tt in the CI run below), so a load on VREF1V0 should wait for READY.

.. image:: plots/wake.png
   :alt: VREF, VREF1V0, KICK, PRE and READY during a wake at tt with EN1V0 at 1

Results
-------

Every figure below comes from one CI run, ``.ci/run`` on a clean clone of commit 6836c80
(2026-12-27, pinned to two cores of an otherwise idle machine), in which ``signoff run`` judged
each row and ended SIGNOFF PASS on every leaf's configuration and SIGNOFF OPEN on crabgap,
whose one failed row, wake_dip at ss_cold, is in signoff/pending. All analog leaves and the second buffer are drawn and simulated
as extracted: the core as the project's netlist of ``make pex``, the others as signoff
extracts them. The wake and start-up benches also run the sequencer as the kit's std-cell
transistors; signoff's tables label the start-up rows "schematic" and the others
"configured". The wake bench wakes the macro first with EN1V0 at 1 and then, after a short
power-down, with EN1V0 at 0, and VREF's wake rows are the worse of the two. The trim bench
searches both codes with both outputs on, from operating points of crabgap_analog. The rows of a leaf's own configuration
simulate that leaf extracted and the others as the deck includes them. A limit marked with
one corner is judged there alone, and "not run" means that the row's bench does not run at
that corner.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 10 10 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Box TC, 0 to 85 C, mid code (worst supply)
     - at most 80 ppm/C
     - 2.76
     - 16.38
     - 9.09
     - tc
   * - Box TC, 30 mismatch samples (worst)
     - at most 120 ppm/C
     - 43.62 (sample 9)
     - not run
     - not run
     - tc
   * - Box TC of the core alone (worst supply, row core_tc_box of crabgap_core.toml)
     - at most 80 ppm/C
     - 2.67
     - 16.39
     - 8.62
     - tc (core deck)
   * - Error after the R3 code search, 27 C, both outputs on
     - at most 0.4 %
     - 0.0986
     - 0.1290
     - 0.1156
     - trim
   * - Error after the R3 code search, trim leaf drawn (row trim_trimmed_error of crabgap_trim.toml)
     - at most 0.4 %
     - 0.0985
     - 0.1289
     - 0.1161
     - trim (trim config)
   * - Error after the R3 code search, 30 mismatch samples (worst)
     - at most 0.4 %
     - 0.2292 (sample 9)
     - not run
     - not run
     - trim
   * - VREF1V0 error after the R3 and TRIM1V0 searches, 27 C (project row vref1v0_level)
     - at most 0.5 %
     - 0.0867
     - 0.0957
     - 0.1067
     - trim
   * - VREF1V0 error after both searches, 30 mismatch samples (worst)
     - at most 0.5 %
     - 0.1281 (sample 9)
     - not run
     - not run
     - trim
   * - Line, 1.14 to 1.32 V, 27 C
     - at most 2 mV
     - 0.347
     - 0.447
     - 0.271
     - line
   * - VREF1V0 line, 1.14 to 1.32 V, 27 C (project row)
     - at most 3.3 mV
     - 0.521
     - 0.657
     - 0.418
     - line1v0
   * - PSRR at 10 kHz, 5 pF
     - at least 40 dB
     - 43.59
     - 41.97
     - 45.51
     - psrr
   * - VREF1V0 PSRR at 10 kHz, 5 pF (project row)
     - at least 40 dB
     - 42.79
     - 41.11
     - 45.34
     - psrr1v0
   * - VREF1V0 box TC, 0 to 85 C, mid codes (worst supply, project row)
     - at most 80 ppm/C
     - 5.14
     - 13.18
     - 11.99
     - tc1v0
   * - VREF settled within 0.5 % after PD falls (worse of two wakes)
     - at most 5 us
     - 2.30
     - 2.61
     - 2.02
     - wake
   * - READY after PD falls
     - at most 5 us
     - 3.925
     - 3.925
     - 3.925
     - wake
   * - VREF at READY against its running value (worse of two wakes)
     - at most 0.5 %
     - 0.0021
     - 0.0111
     - 0.0007
     - wake
   * - VREF1V0 at READY against its running value (project row)
     - at most 0.5 %
     - 0.0015
     - 0.0006
     - 0.0004
     - wake
   * - VREF at the end of each wake against its running value (project row, SR-1)
     - at most 0.5 %
     - 0.0009
     - 0.0002
     - 0.0005
     - wake
   * - VREF settled within 0.5 % in the second wake, EN1V0 at 0, after a short PD (project row, SR-2)
     - at most 5 us
     - 2.25
     - 2.51
     - 2.02
     - wake
   * - ALIVE in the short PD between the two wakes (project row, SR-2), V
     - -0.05 to 0.1 V
     - 4.8e-06
     - 5.3e-06
     - 5.6e-06
     - wake
   * - VREF before PRE falls against VDDA/2 (project row precharge_level, RV-5)
     - at most 5 %
     - 0.60
     - 3.53
     - 0.13
     - wake
   * - VREF's lowest value after PRE ends, below its running value (project row wake_dip, RV-19; pending at ss_cold)
     - at most 3 %
     - 1.34
     - 9.46
     - 0.0015
     - wake
   * - Settled VREF, mid code (row at tt only)
     - 594 to 606 mV
     - 596.64
     - not run
     - not run
     - wake
   * - Supply current, EN1V0 at 0 (VDDA and VDDD; row at tt only)
     - at most 40 uA
     - 35.00
     - not run
     - not run
     - wake
   * - Supply current with both outputs (project row at tt only)
     - at most 55 uA
     - 50.99
     - not run
     - not run
     - wake
   * - VDDA current in power-down, EN1V0 at 1 (row at ff_hot only)
     - at most 200 nA
     - not run
     - not run
     - 141.5
     - wake
   * - Sequencer's VDDD current in power-down, CLK running (project row at ff_hot only, RV-17)
     - at most 1.5 uA
     - not run
     - not run
     - 0.771
     - wake
   * - Buffer phase margin, 5 pF, double injection
     - at least 60 deg
     - 78.6
     - 92.2
     - 72.2
     - bufloop
   * - Buffer phase margin, buffer config (row buf_phase_margin of crabgap_buf.toml)
     - at least 60 deg
     - 78.5
     - 92.1
     - 72.2
     - bufloop (buffer config)
   * - Second buffer phase margin, 5 pF (project row)
     - at least 60 deg
     - 65.2
     - 64.9
     - 65.0
     - bufloop1v0
   * - Second buffer phase margin, its own configuration (buf1v0_phase_margin)
     - at least 60 deg
     - 65.1
     - 64.9
     - 65.0
     - bufloop1v0 (its config)
   * - VREF1V0 overshoot on a 10 mV input step, worse edge (project row vref1v0_step_overshoot, RV-16)
     - at most 5 %
     - 3.60
     - 3.66
     - 1.91
     - step
   * - PTAT loop phase margin, double injection
     - at least 45 deg
     - 83.0
     - 83.0
     - 82.6
     - coreloop
   * - CTAT loop phase margin, double injection
     - at least 45 deg
     - 66.8
     - 67.7
     - 67.4
     - coreloop
   * - CTAT loop phase margin, OTA config (row ota_ctat_loop_phase_margin of crabgap_ota.toml)
     - at least 45 deg
     - 66.8
     - 67.7
     - 67.4
     - coreloop (OTA config)
   * - VREF 20 us after PD falls, no clock, supply ramped from 0 V
     - 552 to 648 mV
     - 596.7
     - 598.9
     - 594.8
     - startup
   * - VREF 20 us after PD falls, start-up config (row startup_core_startup of crabgap_startup.toml)
     - 552 to 648 mV
     - 596.7
     - 598.9
     - 594.8
     - startup (start-up config)
   * - Noise, 10 Hz to 100 kHz, estimated from .noise (stretch)
     - at most 150 uV rms
     - 154.31
     - not run
     - not run
     - noise
   * - Real-number model against transistors, worst over 0 to 85 C
     - at most 1 mV
     - 0.0450
     - 0.0775
     - 0.0292
     - model
   * - Model's VREF1V0 against transistors, 0 to 85 C (project row)
     - at most 1 mV
     - 0.0758
     - 0.1277
     - 0.0534
     - model
   * - Real-number model's box TC, 0 to 85 C (project row model_tc_box, RV-8)
     - at most 80 ppm/C
     - 3.58
     - 18.19
     - 9.18
     - model
   * - Sequencer bench failures, of its checks (Icarus, RTL and model)
     - none
     - 0
     - not run
     - not run
     - seq
   * - Sequencer bench checks
     - at least 20
     - 72
     - not run
     - not run
     - seq
   * - Sequencer outputs unknown after reset (Icarus)
     - none
     - 0
     - not run
     - not run
     - seq
   * - Sequencer flow: violations after routing, 5 % derate
     - none
     - 0
     - not run
     - not run
     - flow
   * - Sequencer flow: worst setup and hold slack, slow corner
     - at least 0 ns
     - 8.687, 0.440
     - not run
     - not run
     - flow
   * - Sequencer flow: worst setup and hold slack, fast corner
     - at least 0 ns
     - 9.428, 0.153
     - not run
     - not run
     - flow

The wake bench also printed the core's own settling time to 0.2 % (2.54, 2.85 and 2.23 us at
tt, ss_cold and ff_hot), the sequencer's VDDD current after READY (0.152, 0.108 and 0.874 uA)
and in power-down with the clock running (0.150, 0.107 and 0.771 uA), GC against its running
value as KICK ends (-43, +61 and -6 mV in the first wake) and VREF1V0's peak in the wake
(1151, 1087 and 1264 mV). At ss_cold PRE leaves VREF at 550 mV, VDDA/2 less the divider's
error, which is 8 % under the running value, so the dip row wake_dip is missed there
(signoff/pending) although VREF falls only 1.3 % below that level once PRE ends. The second
buffer loads VTAP with its input pair's gate alone, and its cascodes take a bias of their
own: with the second output off, VREF's box TC at ff_hot is 9.09 ppm/C, the same as with the
buffer cut from VTAP (9.11). EN1V0 cannot reach the analog part while PD is 1, so the
power-down current is the same with EN1V0 at 0.

Model
-----

model/crabgap_model.sv is a real-number SystemVerilog model of the macro with crabgap's
pins, plus the temperature as a real input. It computes

.. code-block:: text

   VREF = code gain * (R3/R1 * dVBE(T) + R3/R2 * VBE1(T)) + offsets + line term

with VBE1 and dVBE in the kit's bipolar form, both OTA offsets and the buffer's, and a
first-order wake around the sequencer's own RTL. The model bench (bench/model.tcl) fits its
parameters at each corner from block simulations of the same run (the core with its OTAs at
0, 27 and 85 C, the resistor string, the buffer and one wake of the analog part) and then
compares it with a separate transistor sweep of the whole analog macro from 0 to 85 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Model against transistors, worst over 0 to 85 C (mV)
     - 0.0450
     - 0.0775
     - 0.0292
     - at most 1
   * - Box TC, model (ppm/C)
     - 3.58
     - 18.19
     - 9.18
     - at most 80 (model_tc_box)
   * - Box TC, transistors (ppm/C)
     - 2.47
     - 16.13
     - 9.09
     -
   * - Fitted R3/R1 and R3/R2
     - 4.500, 0.5745
     - 4.500, 0.5745
     - 4.500, 0.5745
     -

The figures of this table are those of the model bench runs of ``make model-records``
(2026-12-27 09:19 to 09:22 UTC on 8602aff, one ``signoff sim -j 1 signoff/crabgap.toml
model`` a corner, every leaf drawn); the CI run's own figures are in the results table above.

Records too long for CI come from the model (``make model-records``, the same runs, each
corner fitted by its own model bench run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, model
     - tt
     - ss_cold
     - ff_hot
   * - VREF at codes 0 and 31 (mV)
     - 552.47, 638.10
     - 554.47, 640.43
     - 550.73, 636.06
   * - Step per code (mV)
     - 2.762
     - 2.773
     - 2.752
   * - Change at code 16 over 1.14 to 1.32 V (mV)
     - 0.345
     - 0.445
     - 0.265
   * - READY after PD falls, both wakes (us)
     - 3.929
     - 3.929
     - 3.929

The model's wake is first order, so it leaves out the 5 to 8 mV excursion that the
transistors show in the first half microsecond after PRE falls. The model's
own box TC is held to 80 ppm/C at every corner by the project row model_tc_box. The planted
fault r1_units_miscounted (R1 of 14 units in place of 12, in the netlist and the layout
alike, so that LVS still matches) takes it to 219.5, 202.9 and 230.2 ppm/C at tt, ss_cold and
ff_hot (model bench on a patched copy, 2026-12-26 10:04 UTC), and CI's fault check fails
that row with it.

Mismatch
--------

The 300-sample runs of ``make mc`` are at tt with every leaf drawn (``signoff sim
signoff/crabgap.toml BENCH --corner tt --samples 300``, 2026-12-26). CI's 30 samples are the
first 30 of the same seeds, and their worst figures are in the results table above.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 10 10 22

   * - Figure
     - Samples
     - Worst
     - Mean
     - Sigma
     - Limit
   * - Box TC, untrimmed (ppm/C), 11:23 UTC
     - 300
     - 58.83 (sample 31)
     - 18.75
     - 13.39
     - at most 120
   * - Error after trim (%), 14:22 UTC
     - 298 of 300
     - 0.2304 (sample 195)
     - 0.1150
     - 0.0656
     - at most 0.4
   * - PSRR at 10 kHz (dB), 14:22 UTC
     - 300
     - 42.49 (sample 85)
     - 43.64
     - 0.374
     - at least 40

The box TC's spread was 19.85 ppm/C on the first array of 8 and 64 npn instances (worst
122.05 ppm/C). The trim and psrr runs are of commit 10b723e. Two trim samples (149 and 208)
stopped on "timestep too small" while the core started, before their first plateau, so they
have no figure. The search of both codes from operating points (commit 087e762) finished all
300 samples on 2026-12-27, with worst 0.2332 % for VREF (sample 117) and 0.3331 % for VREF1V0
(sample 163), as the transient search of a2c5b26 had (design notes, Trim search from operating
points). With the repaired second buffer (commit 6836c80, 2026-12-27 10:00 UTC) all 300
samples finished again, worst 0.2322 % for VREF (sample 58) and 0.2602 % for VREF1V0 (sample
136), with 11 samples at the top fine code.

Crossings
---------

The short benches (tc, coreloop, bufloop, line, psrr, startup) were also run on the
schematics at the crossings that the three corners leave out: ss at 0 C and 1.32 V, ff at
85 C and 1.14 V, ss at 85 C, ff at 0 C, and the passives against the transistors (ss MOS
with bcs res, cap and hbt, ff MOS with wcs), with the wake at ss_hot and ff_hot_wcs
(``make crossings`` and ``make wake-crossings``, 2026-12-25), with the first core of 8 and 64
npn instances and no leaf drawn. Every row was met there. With the second buffer as it is
now, the crossing of ss MOS with bcs passives at 1.14 V and 0 C fails VREF1V0's PSRR and
phase-margin rows, since the cascode bias falls there and the input pair leaves saturation.
The passives moved the box TC the most (22.97 ppm/C at ff_hot_wcs), and PSRR was lowest at
ss_cold_hv (42.95 dB). These runs have not been repeated on the drawn leaves. The wake at
trim codes 0 and 31 at ss_cold and ff_hot was run on the drawn leaves (``make dr8``, 2026-12-26 10:52 UTC) and met every wake
row: VREF settled at 3.20 and 3.19 us at ss_cold and at 2.04 us at ff_hot (codes 0 and 31), READY came at 3.925 us, and VREF was at most 0.051 % from its final value then. doc/design_notes.rst, Corners outside CI, has every run.

Step response
-------------

The step bench drives both buffers' inputs together from the running VTAP through 1 kOhm with
10 ns edges, 5 pF on each output: 10 mV up and back, then 100 mV down and back, since a
100 mV step up would ask VREF1V0 for more than a 1.14 V supply gives. Overshoot is in % of
each edge's own change, and settling is to 0.5 % of it, from the start of the input edge.
From the CI run above:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Edge, overshoot (%) / settling (us)
     - tt
     - ss_cold
     - ff_hot
   * - VREF1V0, 10 mV up (16.7 mV at the output)
     - 3.27 / 0.69
     - 3.35 / 0.83
     - 1.56 / 0.54
   * - VREF1V0, 10 mV down
     - 3.60 / 0.70
     - 3.66 / 0.84
     - 1.91 / 0.55
   * - VREF1V0, 100 mV down
     - 0.95 / 0.77
     - 0.43 / 0.89
     - 1.03 / 0.60
   * - VREF1V0, 100 mV back up
     - 0.08 / 0.68
     - 0.51 / 0.47
     - 0.00 / 0.52
   * - VREF, 10 mV up
     - 0.26 / 0.21
     - 0.00 / 0.42
     - 1.17 / 0.25
   * - VREF, 10 mV down
     - 0.29 / 0.21
     - 0.00 / 0.42
     - 1.37 / 0.26
   * - VREF, 100 mV down
     - 0.46 / 0.19
     - 0.02 / 0.41
     - 2.78 / 0.28
   * - VREF, 100 mV back up
     - 0.19 / 0.25
     - 0.00 / 0.45
     - 0.63 / 0.25

A column ADC's sampling kick is the same kind of event after READY: both outputs recover
within a microsecond without ringing.

Area and layout
---------------

Every analog leaf is drawn in Magic from the kit's generators and passes the kit's DRC deck
with zero errors and LVS against its schematic, each in its own configuration:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Leaf
     - Area (um2)
     - Matching
   * - crabgap_core
     - 74374
     - npn 16:128 as a centre block inside a ring of dummies; R1, R2 and R3 of one rppd unit
       on one centroid; PMOS mirror legs on one centroid
   * - crabgap_buf1v0
     - 40897
     - input pair ABBA and its cascodes with end dummies, mirror side by side with dummies,
       the 6 upper and 9 lower string units in one row on one centroid with end dummies, the
       cascode bias's mirror on one centroid and its 21 string units in a row with end dummies
   * - crabgap_buf
     - 10781
     - input pair ABBA with end dummies, mirror side by side with dummies, output stage
       and its replica on one centroid
   * - crabgap_trim
     - 5159
     - none; 32 tap gates in a row along the tap lines
   * - crabgap_startup
     - 2948
     - none
   * - crabgap_ota
     - 1779
     - input pair ABBA with end dummies, load side by side with dummies; one cell for both
       loops

The areas are BLOCK.area_um2 of the CI run above. The sequencer is routed by the kit's
OpenROAD flow but not yet placed with the analog leaves in one macro.

.. image:: crabgap_core_layout.png
   :alt: crabgap_core layout

.. image:: crabgap_buf_layout.png
   :alt: crabgap_buf layout

.. image:: crabgap_buf1v0_layout.png
   :alt: crabgap_buf1v0 layout

.. image:: crabgap_startup_layout.png
   :alt: crabgap_startup layout

.. image:: crabgap_ota_layout.png
   :alt: crabgap_ota layout

.. image:: crabgap_trim_layout.png
   :alt: crabgap_trim layout

Sequencer timing
----------------

The sequencer counts 10 MHz clocks from the release of PD: two synchroniser clocks, 4 of
KICK, 8 of PRE, and READY at a count of 38 once the synchronised ALIVE is high. READY came
3.925 us after PD fell at every corner (wake bench, CI run above). EN1V0 is held by a latch
that is open while PD is 1 (the kit's sg13g2_dlhq_1), and EN1V0_ON is EN and the latched value.
The self-checking bench around the RTL and the real-number model (bench/seq_tb.sv, ``signoff
sim signoff/crabgap.toml seq``, in the CI run above) made 72 checks with no failure, among
them EN1V0 toggled while running (no change until the next wake) and during power-down (taken
at the next wake), the gated clock held still over 224 clock edges in power-down, and the
first clock edge after PD falls reaching the synchronisers with PD falling in either phase of
the clock. The reset test found no unknown output after PD rose (16 cases). The planted logic fault
alive_drop_holds_count, which lets a drop of ALIVE hold the count, was caught by the CI run's
fault check (3 failed checks in a run of the same bench on a patched copy, 2026-12-26 03:19
UTC).

The synthesised sequencer was taken through the kit's stock OpenROAD flow
(flow/crabgap_seq.tcl, the bench flow of the CI run above),
with a 100 ns clock and a 5 % derate, early and late:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 8.687 ns
     - 9.428 ns
     - at least 0
   * - Worst hold slack
     - 0.440 ns
     - 0.153 ns
     - at least 0
   * - Violations after detailed routing
     - 0
     -
     - at most 0

The parasitics are the flow's single extraction at both corners, since the kit's OpenRCX
rules have one model only, so the derate covers the nets as well. PD is the latch's enable, so
it gets a clock of its own once the clock tree is built (flow/post_cts.tcl), asynchronous to
CLK, and EN1V0 is bound to it by the same 10 ns as PD and ALIVE; holding EN1V0 past the fall
of PD is the chip's part.

Curves
------

.. image:: plots/vref_temperature.png
   :alt: VREF against temperature at tt, ss_cold and ff_hot, transistors and model

.. image:: plots/vref1v0_temperature.png
   :alt: VREF1V0 against temperature at tt, ss_cold and ff_hot

.. image:: plots/psrr.png
   :alt: PSRR against frequency at tt, ss_cold and ff_hot

The plots are drawn by ``make plots`` (plots/plots.tcl), last run on 2026-12-26 from 17:19 to
17:43 UTC on the netlists of commit 544c33e, every leaf drawn, with the model fitted by the
``make model-records`` runs of the same call. In that commit the second buffer's cascode gates
were switched by a transmission gate, whose off NMOS leaked from VTAP at ff_hot (design notes,
The off buffer carried supply ripple into VTAP), so the ff_hot curve of VREF lies slightly
apart from the final netlist's. The lines are the extracted leaves (tc_curve, tc1v0_curve and
psrr_curve decks), the points the model.
