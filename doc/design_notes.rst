Design notes
============

Each entry is a failure met while building the first cut at the typical corner, with its
cause and the fix. Figures name the bench and corner that showed them (schematic, ngspice 45,
run with ``signoff sim signoff/crabgap.toml BENCH --corner CORNER``, or a development deck
where it says so).

Cascode line never came up
--------------------------

The first core held every cascode off for good. The cascode line GCAS was biased by a PTAT copy
whose own cascode sat on GCAS, and GCAS starts at VDDA, so the copy carried no current and GCAS
stayed at VDDA. The copy that biases GCAS now has no cascode.

Cascode line too slow at wake
-----------------------------

With 0.5 uA pulling the line down, GCAS took about a microsecond to leave VDDA, and the core
legs stayed dead for that long after the kick (development deck, tt). The cascodes were cut to
3/0.5 um, and the start-up block pulls GCAS low while KICK is high and ALIVE is low. With the
gates low the cascodes act as closed switches, so the mirrors run unprotected only until ALIVE.

CTAT loop phase margin of 30 degrees
------------------------------------

coreloop at tt gave 30 deg at 3.0 MHz for the CTAT loop. The loop gain carries gm of the CTAT
mirror times R2 (about 19), and the node VC (R2 with the OTA input and cascode drains) adds a
pole near 2 MHz. OTA2's tail was halved to 0.5 uA, and a 34 kOhm rppd now sits in series with
GC's compensation capacitor, which puts a zero near the VC pole. coreloop gives 65 deg at tt,
64 deg at ss_cold and 64 deg at ff_hot.

GC preset lost at wake
----------------------

The replica diode that presets GC was fed by a PTAT copy and gated by KICK and not ALIVE. The
PTAT copy only exists once GP has fallen, which is the moment ALIVE rises, so the preset never
acted and OTA2 slewed GC by itself at about 0.2 V/us (core settled at 3.4 us after EN,
development deck, tt). The preset is now gated by KICK alone, its sink adds a trickle-derived
part that starts at once, and it drives the capacitor plate behind the zero resistor (GCZ). It
cannot overdrive the core, because it holds GC at the replica's level, which is GC's running
level.

Trickle mirrors too slow
------------------------

The kick and preset mirrors on the trickle line (TRK) first had tens of um2 of gate each. With
0.14 uA in the trickle diode, TRK then took microseconds to settle and the kick arrived late.
Every mirror on TRK is now small in area (L of 0.5 to 2 um).

Wide single-finger devices
--------------------------

A single-finger lv PMOS of 30 um width showed a higher VSG than one of 20 um at the same
current. Wide devices are now split into fingers of 5 um or less (ng).

ALIVE low while the core ran
----------------------------

tc at ss_cold, 1.32 V gave VREF 683 mV at 0 C and a box of 1642 ppm/C. The detector's sink was
2.4 times the trickle, 0.34 uA against the 0.5 uA copy at tt, and the trickle rises with
supply, so at ss, 0 C and 1.32 V the sink exceeded the copy and ALIVE stayed low. The slow pull
on GP then fought OTA1 and moved VREF by 83 mV. The sink is now 1.5 times the trickle, and tc
gives 30 ppm/C at ss_cold at each supply.

OTA1 systematic offset
----------------------

VB sat 0.8 mV below VA at tt, which is 3.5 mV at VREF. The OTA's mirror load ran at another
current density than the core units, so its diode node sat away from GP. The load is now 3/6 um,
which at 0.5 uA has the density of a core unit at 1 uA, and the offset dropped to 0.04 mV.

Floating npn nodes stalled the whole-macro transients
-----------------------------------------------------

Every transient of the whole macro with the clock running stopped with "timestep too small",
at random clock edges between 1.5 and 8.5 us, naming Q1 or the CLK and PD nodes, whatever the
integration method, tolerance or step limit. In power-down the npn nodes VA and VB (with R1
and Q2 below it) carry no current and float, and the operating point reported a singular
matrix at R1. NMOS switches now hold VA and VB at VSS while EN is low. They leak under 1 nA
into 2 uA legs, and tc moved by less than 0.1 mV.

That was not the whole story. The start-up bench still stopped at Q1 as the npn pair turned
on (ff_hot), and at ss_cold it stopped at Q2 with self-heating on. Three settings now let
every transient finish: the npn13G2 instances run with self-heating off (selft=0, each
dissipates under 0.2 uW), the transient benches use gear with reltol 1e-4 and abstol 1e-11
(the default abstol of 1 pA failed the start-up at ff_hot, 10 pA passes), and the wake and iq
benches limit the step to 2 ns. With reltol 1e-3 the wake bench still stopped at clock edges
in all but one of the trial runs at tt, so the tighter setting stays despite its cost.

Trim search stopped on one mismatch sample
------------------------------------------

In the first whole ``make test`` on a clean clone, the trim bench gave no value for mismatch
sample 28 at tt: its second ngspice run (codes 17 to 19) stopped at 3.36 us, during the
core's start-up, on "timestep too small" at the npn Q1_1, so the row trimmed_error_mismatch
ended in an error. The trim decks used gear with reltol 1e-4 but ngspice's default abstol,
unlike the wake, iq and startup benches. The same deck run again by hand with abstol 1e-11
finished (VREF 596.19, 599.03 and 601.87 mV at codes 17, 18 and 19), so bench/trim.tcl now
writes the same options as the other start-up transients.

Wake bench run time
-------------------

The plan gives the wake bench 90 s at one corner; it takes about 15 minutes of CPU at each
corner (signoff sim at tt: 15 min 5 s user, ss_cold 15 min 28 s, ff_hot 15 min 54 s). Nearly
all of the time goes into evaluating the PSP transistor models: the first 1.5 us of the wake
deck at tt (ngspice rusage, copied from the signoff sim run folder) took 10040 Newton
iterations over 2124 accepted timepoints, and matrix loading was 76% of the analysis time,
about 6.7 ms an iteration for some 1000 transistors, 688 of them in the sequencer's std
cells. Each 10 MHz clock edge costs some 45 timepoints, because every flop's internal nodes
switch while the clock runs, in power-down too.

Three settings were tried on the same 1.5 us, counting iterations (wall time depends on
the load): trtol 30 in place of 7 took 7063, reltol 1e-3 took 6520, and trtol 30 with 2 ns
clock edges took 8592. A step limit of 10 ns in place of 2 ns (3 us run) gained 10%. None
comes near the factor of ten that 90 s needs, and reltol 1e-3 stopped at clock edges on the
whole run, so the settings stay as they are. With 14 us of two wakes at some 700 timepoints
a microsecond, the bench cannot reach 90 s while the sequencer runs as PSP transistors. The
bench has its own time limit in signoff/crabgap.toml, and CI runs longer than the 30 minutes
that the plan aims at.

On the extracted core the wake takes about twice as long: 29 min 12 s at tt in the CI run of
commit bd368e5 (2026-12-26, run folder timestamps), against 15 min on the schematic.

The wake deck now runs with KLU, which took it 28 % faster with the same figures to five
digits, and with vntol 1e-7 and rshunt 1e12 (see "Trim codes 0 and 31 at ss_cold and
ff_hot"); KLU stays out of the noise bench, where it breaks .noise. With every leaf drawn and
the sequencer's transistors, the three wakes took 1020, 1013 and 1029 s at tt, ss_cold and
ff_hot in the clean-clone CI run of commit 785c3cf on eight cores (2026-12-26 11:59 UTC, run
folder timestamps; its one failure was trim sample 11, mended since), and 1080 to 1114 s in that of commit 24996a1 on two cores. The two wakes
stay in one bench, since the second must follow a running first one. ``make test`` runs every
configuration side by side and crabgap.toml lists its long transients first, so they start
at once and the leaves' short runs fill the other cores.

PRE lost to the buffer at ss_cold
---------------------------------

The first buffer stayed enabled during PRE. While the core and the tap were still rising,
its 15 uA output sink beat the precharge divider, and the wake deck at ss_cold, with its
nodes written out, showed VREF between 0.10 and 0.49 V through the whole PRE phase. At
ff_hot the divider won instead and VREF peaked at 668 mV. PRE now owns the output: the sink
is cut (xmsinkoff), stage1 is pulled to VDDA so that xm6 is off, and the divider alone sets
VREF. Three releases were tried on an analog-only development deck (crabgap_analog with the
sequencer's KICK and PRE timing as sources):

* Stage held off with the Miller capacitor left on stage1. Cc then holds VDDA less VREF, and
  when PRE falls stage1 has to slew half a volt through it. The kick took VREF to 0.22 V at
  ss_cold.
* Cc shorted to VREF during PRE. Fine at ss_cold, but at ff_hot the running voltage across Cc
  is about 0.3 V, and the release overshot to 0.795 V.
* Cc held at a replica of xm6's running gate voltage, fed by one sink unit (1 uA). The current
  that Cc takes while VREF rises pumped the replica node above VDDA.

The replica now carries about 8 uA (seven sink units), and Cc is cut from stage1 by a
transmission gate during PRE. On the development deck VREF just before PRE falls is 596 mV at
tt, 557 mV at ss_cold (VDDA/2 is 570 mV) and 659 mV at ff_hot, the peak after the release is
606, 607 and 665 mV, and VREF settles within 0.5% in 1.61, 2.04 and 1.65 us. The wake bench
prints VREF 5 ns before PRE falls against VDDA/2 (pre_error_pct), held to 5% by the project's
row precharge_level.

Core loop margins measured on an unloaded break
-----------------------------------------------

coreloop broke each core loop at an OTA input, closed at DC through a large inductor, so the
input pair's gate no longer loaded the node it was cut from, and the CTAT margin read 66 deg
at tt. The loops are now opened by a 0 V probe and measured by Middlebrook's double
injection, which keeps both sides loaded, and the CTAT margin reads 58.9 deg at tt, 59.8 deg
at ss_cold and 59.4 deg at ff_hot (coreloop, 2026-12-25). The buffer loop, checked the same
way, reads 80.3 deg at tt against 80.7 deg from the old break, since its input gate is small
against 5 pF.

The PTAT loop was also broken at the wrong node. OTA1 reads VB on its positive input and VA
on its negative one, and both hang on GP, so a break at VB alone left the path through VA
closed. That inner path is positive feedback with a gain above one, and the loop read
-3.1 (10 dB with a phase of 180 deg) at 1 Hz. The margin of 63.5 deg printed before came from
that curve and meant little. The PTAT loop is now opened at GP, which both paths pass
through, and reads 24 dB at 1 Hz, 0.39 MHz unity gain and 84 deg at tt (83.6 to 84.1 deg at
the other two corners).

Operating point found only by the transient fallback
----------------------------------------------------

In the 30-sample tc run at tt, sample 22 failed gmin and source stepping and ngspice found
its operating point only by its transient fallback. Its node voltages, printed at 0 C and
compared with seven other samples, differed only in the buffer's precharge string (top, mid,
bottom), which sat at 0.45 V against 0.95 to 1.10 V elsewhere. With PRE low both end switches
and both pass gates are off, so the string floats on leakage. A minimum NMOS (xmpre4) now
holds the bottom of the string at VSS while PRE is low, and all 30 samples converge by gmin
stepping. The mismatch box is unchanged (99.8 ppm/C worst, sample 12).

Trim search stopped on three of 300 mismatch samples
----------------------------------------------------

The 300-sample trim run at tt (see Corners outside CI) gave no value for samples 17, 27 and
132: one ngspice run of each search stopped between 3.43 and 3.48 us, as the core started, on
"timestep too small" at Q1_1. Samples 17 and 27 are among the 30 that CI runs. Their failing
decks, run again by hand with the buffer that holds the precharge string at VSS (RV-6),
finished for samples 17 and 132, but sample 27 still stopped at 3.46 us. With a step limit of
20 ns in place of 50 ns, as in the start-up bench, all three decks finish (sample 27 also
finished with vntol 1e-7 or abstol 1e-12, and still stopped with rshunt 1e12), so
bench/trim.tcl now writes a 20 ns limit. One search deck takes about 22 s instead of 12 s.
The whole 300-sample run has not been made again with the new limit.

Wiring on the CTAT loop nodes of the first layout
-------------------------------------------------

On the first cut of the layout the CTAT loop margin on the extracted core fell to 55.1 deg
(coreloop, tt, with the earlier break at OTA2's input), because the loop nodes carried about
117 fF of wiring. The spine lines now end at their last track and sit further apart, and GC
takes the end of the zero resistor next to the spine, which cut GC to about 70 fF and VB and
VC to about 30 fF. The same bench then gave 58.4 deg, and the loaded probe gives 54.0 deg at
tt, 55.3 deg at ss_cold and 54.2 deg at ff_hot (commit f4f0227).

Extracted core runs ten times slower
------------------------------------

With the drawn core in every row of crabgap.toml, the first ``.ci/run`` on a clean clone
(started 21:53) was stopped after 38 minutes in the trim bench: one trim deck took 633 s
against about 22 s on the schematic. The extracted netlist (build/signoff/crabgap/netlists,
2488 capacitors) holds 285 nets that touch no device, one for each rppd body, and carry only
capacitance (1582 of the capacitors), each tied to ground through 1e15 Ohm. The first 6 us of
the same trim deck (codes 8 and 24, tt), run alone on one core, took:

.. list-table::
   :header-rows: 1

   * - Extracted core
     - Wall time
   * - as extracted
     - 136.5 s
   * - npn13G2 with selft=0
     - 120.9 s
   * - body nets and their capacitors removed
     - 11.2 s
   * - both
     - 9.8 s

So the floating body nets cost a factor of about twelve. The extracted npn13G2 instances
also carry no selft=0, so the extraction runs with self-heating on, unlike the schematic,
and ngspice warned that its temperature limiting function received NaN. Neither is fixed
yet. A second clean-clone run (commit bf43961, started 22:45, stopped at 23:17) showed that
the self-heating matters as well: the trim deck at ss_cold (codes 8 and 24) stopped at
3.89 us on "timestep too small" at an extracted npn, after ngspice's temperature limiting
function received NaN. This is the stall that led the schematic to selft=0 (see "Floating
npn nodes stalled the whole-macro transients").

Magic's ``ext2spice resistor tee`` does not touch rppd, which the kit extracts as a
subcircuit device. The fix is the project's own netlist, given to signoff through the
``extracted`` key of crabgap.toml: ``make pex`` runs ``signoff extract`` on
signoff/crabgap_core.toml (which keeps Magic's netlist as it is), and layout/pex.tcl moves
each body net's capacitance half to each terminal of its own resistor (Magic's flat.ext names
the body and both terminals of each ``device rsubckt rppd`` record) and gives each npn13G2
selft=0, as in the schematic. Of the 2.561 pF read, 1.389 pF sat on bodies and 0.080 pF ran
from a body to one of its own terminals and is dropped. With that netlist, ``signoff sim
signoff/crabgap.toml trim --corner ss_cold -j 3`` (2026-12-26, 01:31 UTC) finished all 31
runs, each trim deck taking 21 to 35 s as on the schematic, with no NaN warning; tc at tt
(same day, 01:22 UTC) gave box 2.44 ppm/C typical and 88.69 ppm/C at its worst sample (27).
signoff/crabgap_core.toml names the same netlist, so its pex check matches it to the
schematic (2481 fF of wiring). The capacitance that moved from the bodies to VC and GC costs
the CTAT loop some margin: 49.9 deg at ff_hot in CI against 54.0 deg on Magic's netlist, with
45 deg the limit. The trim bench on the extracted core now runs as fast as on the schematic,
and CI took 39.6 minutes on a clean clone of commit bd368e5, of which the three wake runs
take about 29 (see "Wake bench run time").

Mismatch spread of the box TC set by the npn array
---------------------------------------------------

On 300 fixed-seed samples at tt the box TC had a standard deviation of 19.9 ppm/C on the
schematic and 19.0 ppm/C on the drawn core, with one sample at 122.05 ppm/C, and the error
was PTAT. Before changing anything we checked which term sets it, with 60 to 100 samples of
tc at tt on schematic copies of the macro (``signoff sim -j 1 signoff/crabgap.toml tc
--corner tt --samples N``, 2026-12-26 09:04 to 09:25 UTC). The spread of the end-to-end
slope (VREF at 85 C less VREF at 0 C, over 0.6 V and 85 C) separates the terms better than
the box, which folds the sign:

.. list-table::
   :header-rows: 1

   * - Copy
     - Samples
     - Slope sigma
     - Box TC sigma
   * - as it was (Q1 8, Q2 64)
     - 100
     - 31.6 ppm/C
     - 20.0 ppm/C
   * - npn mismatch off (mm_ok=0 on every npn13G2)
     - 60
     - 9.5 ppm/C
     - 6.1 ppm/C
   * - OTA input pair of twice the area
     - 60
     - 33.8 ppm/C
     - 21.2 ppm/C

So the npn area factor gives about 30 of the 31.6 ppm/C, and OTA1's offset, the mirrors and
the resistors together about 9.5. A larger OTA pair does not help and was not kept. The
array now has Q1 16 and Q2 128 instances, still 8:1, which halves the npn term's variance.
At the same currents each unit runs at half the density, so VBE1 falls by VT ln 2 and its
slope steepens. The tc sweep put R2 at 94 units (90 before), and R3's body at 50 units
(48 before) brings the mid code back to 596.5 mV at tt on the schematic, with a box TC of
2.55 ppm/C (16.30 at ss_cold and 8.03 at ff_hot). On its 30 CI samples the box TC sigma
fell from 23.7 to 16.1 ppm/C. Three times the instances (24 and 192) gave 13.8 ppm/C on the
same 30 seeds, but it wants R2 near 96 units, where whole units of R3 put the mid code at
594 or 605 mV, the edges of vref_typical, and one sample at 97 units left the buffer's input
range before R3 was raised. We stayed with the plan's 16 and 128.

The npn array is 14 by 14 sites: Q1's 16 units as a block at the centre, Q2's 128 around
them and a ring of dummies. The resistor array has four rows of 72 units, rows 2 and 3 the
reverse of rows 1 and 0, with one dummy at each row end. The layout script stops the build
when a count or a centroid is wrong, for the npn array as for the resistors and mirrors.

Operating point of one mismatch sample on the larger array
----------------------------------------------------------

With the npn array at 16 and 128, the first whole run of crabgap.toml (2026-12-26 09:39 UTC)
gave no tc figure for sample 20 at tt: gmin and source stepping failed at 0 C, the first
point of the temperature sweep, and so did the transient fallback, with a singular matrix at
emitters of the core's npn13G2. The same deck converged by gmin stepping once the nodesets of
VA, VB and VC in bench/analog_rig.inc were moved from 0.63 V to 0.65 V, which is where they
run at 0 C now that each unit carries half the current (VA is 0.649 V there, from an op of
the same sample at 0 C). All 30 CI samples then converge by gmin stepping with no fallback
(``signoff sim -j 8 signoff/crabgap.toml tc --corner tt``, 10:05 UTC, worst 53.36 ppm/C at
sample 17).

Shorted npn dummies in the extracted core
-----------------------------------------

The first 300-sample runs on the drawn leaves (``make mc``, 2026-12-26 10:09 UTC) found the
operating point of tc samples 122, 167 and 271 and of psrr sample 280 only through ngspice's
transient fallback, or not at all, with singular matrices at inner nodes (baseBI, collCI,
emitter) of npn13G2 instances whose every terminal is on VSS. These are the 52 dummies of the
array. Their inner nodes are held only by junctions at zero bias, and the fallback's answers
were wrong: sample 122 read 129.07 ppm/C and sample 167 102.80 ppm/C. With the dummies taken
out of the same decks by hand, all four converged by gmin stepping, the tc samples at 48.33,
52.02 and 22.31 ppm/C and psrr sample 280 at 43.25 dB. layout/pex.tcl now leaves every
npn13G2 with all terminals on one net out of the core's netlist. They carry no current and
no signal, and LVS drops them as well, so the pex and LVS checks of crabgap_core.toml pass
on the new netlist.

The next 300-sample run, on that netlist (started 11:14 UTC), stopped again at tc sample 21:
gmin and source stepping failed with singular matrices between inner nodes of the resistor
strings, and the transient fallback had run for six minutes without an answer when it was
stopped. Taking the dummies out draws every later instance's mismatch differently, so this
sample is not the one CI had run before. The same deck with ``rshunt=1e12`` converged by gmin
stepping (7.64 ppm/C), and with the VA, VB and VC nodesets back at 0.63 V it failed as
before. bench/analog_rig.inc, which tc, line, psrr, noise and the model's transistor sweep
share, and bench/tc_split.sp now carry ``rshunt=1e12``: 1e12 Ohm from every node to ground,
0.6 pA at 0.6 V, far below every leakage that a figure of these benches sees.

CTAT loop margin raised by a larger compensation capacitor
----------------------------------------------------------

The drawn core left the CTAT loop at 49.9 deg at ff_hot, and drawing OTA2 was going to add
capacitance on GC and VC. At ss_cold the wake showed VC overshooting its final value at the
end of PRE, which set the wake's settling time. We swept the size of GC's compensation
capacitor and its zero resistor on the extracted core, by editing both in copies of the
project's netlist and the schematic (coreloop, ``signoff sim -j 1``, 2026-12-26 09:05 to
09:08 UTC):

.. list-table::
   :header-rows: 1

   * - XCGC side, XRGC length
     - tt
     - ss_cold
     - ff_hot
   * - 40 um, 240 um (as drawn)
     - 50.4 deg
     - 52.2 deg
     - 49.9 deg
   * - 40 um, 320 um
     - 51.1 deg
     - 51.9 deg
     - 51.7 deg
   * - 48 um, 240 um
     - 60.2 deg
     - 61.6 deg
     - 60.1 deg
   * - 56 um, 240 um
     - 68.3 deg
     - 68.9 deg
     - 69.2 deg
   * - 64 um, 240 um
     - 74.7 deg
     - 74.4 deg
     - 76.9 deg

A longer zero resistor raises the unity-gain frequency along with the zero and gains
little. XCGC is now 56 um square (4.7 pF) with the same 240 um zero resistor, and with every
leaf drawn the CTAT loop reads 66.9, 67.7 and 67.4 deg at tt, ss_cold and ff_hot (coreloop,
``signoff sim -j 1 signoff/crabgap.toml coreloop``, 2026-12-26 09:34 UTC). The PTAT loop
reads 83.0 to 83.1 deg.

The wake at ss_cold shows what the margin changes. Both runs below take the largest VC and
T16 from PD falling to the end of the first wake, against the running values of the
reference copy:

.. list-table::
   :header-rows: 1

   * - Run
     - VC over its running value
     - T16 over its running value
     - VREF settled (0.5 %)
     - Core settled (0.2 %)
   * - before: XCGC 40 um, core of commit 79852e7 drawn, other leaves as schematics
       (``signoff sim -j 1 signoff/crabgap.toml wake --corner ss_cold`` on a copy,
       2026-12-26 09:35 UTC)
     - 43.6 mV
     - 2.80 %
     - 2.28 us
     - 2.54 us
   * - after: XCGC 56 um, npn array 16 and 128, every leaf drawn (``signoff run
       signoff/crabgap.toml``, 2026-12-26 09:39 to 10:05 UTC)
     - 19.3 mV
     - none
     - 3.24 us
     - 3.42 us

The overshoot at the end of PRE is gone, but the core now approaches its running value from
below and more slowly, so VREF settles a microsecond later at ss_cold. That is still 1.8 us
inside wake_settle's 5 us, and VREF is 0.058 % from its final value when READY rises at
3.93 us (ready_valid, at most 0.5 %). At tt and ff_hot the wake settles at 2.26 and 2.04 us.
The bench now takes the largest VC and T16 only after KICK has ended, since at tt and ff_hot
the bounded kick itself lifts T16 by 14 to 24 % for a while before PRE starts.

Resistor bodies from our own flat extraction
--------------------------------------------

layout/pex.tcl took the resistor bodies from the flat.ext in signoff's own run folder, which
is no interface of signoff and may change. ``make pex`` now writes the flat extraction itself
(layout/flat_ext.tcl: Magic flattens build/layout/crabgap_core.gds and extracts it with
capacitance only into build/layout/crabgap_core_flat.ext), and keeps ``signoff extract`` for
the netlist and its match to the schematic. The geometry is the same, so Magic names the
unnamed nodes the same way in both, and a labelled node now carries its own label, which
must be a net of the netlist. A node that Magic names only by a port of a flattened device
cell (rppd_43PC49_0.R1) counts as unnamed and is found by elimination as before. A capacitor
between a body and one of its own terminals puts half of its share on that terminal twice:
half of that half now goes across the resistor and the rest is dropped. On the first array
that kept 37 fF of the 80 fF dropped before (the other 6 fF ran between two bodies that
share a terminal).

The buffer has resistor bodies too (its zero resistor and the two rhigh halves of the
precharge divider), but ``make pex`` does not write a netlist for it. None of its inner nets
carries a label, so every terminal of its three resistors is named only by a device port in
the flat extraction, and the two equal rhigh halves could not be told apart by elimination
(pex.tcl stopped on "3 resistors ... fit no single resistor"). Three body nodes are few
against the core's 289, and with the buffer drawn the wake took about 17 min a corner (see
"Wake bench run time"), so crabgap.toml and crabgap_buf.toml simulate the buffer as signoff
extracts it, with its bodies tied to ground through 1e15 Ohm.

Drawing the leaves
------------------

The OTA, buffer, start-up and trim blocks are drawn like the core, one Magic script each on
the shared procedures of layout/draw.tcl. Four things went wrong on the way.

Magic writes rhigh without EXTBlock (111/0) and without nSD (7/0), so the buffer's two
divider halves read back as no resistor and LVS found 0 rhigh against 2. layout/extblock.py
now copies each rhigh cell's pSD shapes to both layers, as the kit's own rhigh cell has
them, and the match and DRC are clean with the loop margin unchanged within 0.05 deg.

mos_pins places the source and drain vias where the generator puts the contacts of devices
about 0.44 um wide and more. On the 0.15 um logic devices of the trim decoder and on the
narrow start-up devices the contacts sit elsewhere, and a via pad centred there came within
0.18 um of the gate contact's Metal1. Those scripts place the vias from a table of contact
positions measured on the generated cells.

In the start-up block the Metal2 stubs that run down from the PMOS row met those that run up
from the NMOS row in the channel between them. A check in the script now stops the build
when stubs of different nets touch, and the NMOS row sits half a pitch over.

With the first start-up layout the start-up bench stopped on "timestep too small" at
ss_cold at an npn of the core while the core turned on, and scaling that extraction's wire
capacitances by 0.95 or 1.05 moved the stop or removed it, so pass or fail came from the
solver's step history and not from the circuit. bench/startup.inc now limits the step to
10 ns, as the trim decks limit theirs to 20 ns, and every such case finished with the same
602.3 mV. A corner takes about 66 s in place of 32 s. Once the npn dummies were left out of the core's netlist (see
"Shorted npn dummies in the extracted core") the start-up configuration's clean-clone CI run
on two cores stopped again at ss_cold, at 7.83 us at an npn of Q2 as the core turned on, and
the start-up bench now carries rshunt 1e12 as the wake deck does. Both configurations then met
the row at every corner (598.87 mV at ss_cold, ``signoff sim -j 1``, 2026-12-26 11:56 UTC).

Second output at 1.0 V
----------------------

crabgap_buf1v0 is the main buffer's two-stage Miller amplifier in a gain of 5/3 from VTAP. Its
NMOS pair compares VTAP with a tap of a string of 15 rhigh units (6 above the tap, 9 below)
and 10 short segments between them, and a three-level tree of transmission gates picks one of
8 taps for TRIM1V0. The output stage is a PMOS of 80/1 um in weak inversion, which stays
saturated with 140 mV across it at 1.14 V. The leaf's bias comes from the main buffer's bias
line IB_BUF through a switch that is on only while the second output runs. The figures below
are from ``signoff sim`` runs of 2026-12-26 unless they say otherwise.

Loop gain of the second buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the main buffer's topology the loop gain was only 55.7 dB at tt, since the lv NMOS pair
in weak inversion has an intrinsic gain near 30 (gds 0.92 uS at 1 uA). A gain error of 0.16%
at 5/3 was too large a share of the level budget, so the pair is cascoded by NMOS devices
whose gates follow VIN. VIN rises before VOUT at a wake, so the cascodes cannot lock the loop
off, as gates on a string node could. Shorter cascodes have a higher threshold in this kit and
left the pair 11 to 22 mV of drain-source voltage; at 80/1 um they leave it 60 mV at ss_cold,
and the loop gain is 60.5 to 68.4 dB over tt, ss_cold, ff_hot and ss_hot (development decks on
the leaf alone, 14:35 to 14:37 UTC).

The first sizing was 0.75 mV off at the input, because the output PMOS carried about 14 uA
against a mirror sized for 10 uA: the sink units carry more at a 1 V drain than the bias
diode does. The sink now has 7 units and the mirror is 12/2 um, so stage 1 sits at the VSG
that the output PMOS needs, and VREF1V0 at code 4 is within 0.003% of 5/3 of VIN at every
corner.

With Cc returned to stage 1 the PSRR at 10 kHz was 44.8 dB at tt and 41.5 dB at ss_hot on the
leaf alone, and the phase margin 51 to 56 deg. Cc now returns to the cascode's source (Ahuja
compensation), which raised the leaf's PSRR to 61 dB at ss_hot with the same Cc and removes the
right-half-plane zero. Cc (36 x 36 um) was then set at ss_cold, the corner with the least
margin.

The off buffer carried supply ripple into VTAP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second output off, the main output's psrr fell from 43.70 to 43.03 dB at tt and from
42.12 to 41.26 dB at ss_cold, and VTAP's own rejection from 49.10 to 47.98 dB at tt (the psrr
deck run by hand with and without the leaf). In power-down the leaf pulls its mirror and
stage 1 to VDDA, and the cascodes' gate overlap then coupled that ripple into VTAP, whose
source is the R3 string at about 120 kOhm. The cascode gates now reach VIN through a switch
that is on only while the leaf runs, and are held at VSS otherwise. psrr is back at 43.70 dB
at tt on the same deck and at 42.07 dB at ss_cold with the leaf drawn.

The switch is a transmission gate. Its off NMOS, from VIN to the grounded gate line, leaks at
ff_hot enough to move VTAP, and tc_box at ff_hot rose from 8.80 to 11.30 ppm/C (schematic
leaves, the same deck with and without that NMOS, 17:55 UTC), inside the row's 80 ppm/C. A
PMOS alone, off with VSG at -0.72 V, took tc_box back to 9.14 ppm/C, but it charged the
cascode gates so slowly at ss_cold that VREF1V0 was still 2.42 % off at READY, and the spec
wake bench stopped on "timestep too small" at an npn at 1.61 us at ss_cold (clean-clone CI of
that netlist, 2026-12-26 17:57 to 18:41 UTC). The transmission gate stays, and the leakage is
left open: a gate line that needs no switch from VTAP is the next step.

Fine trim range short of the mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With fine segments of 4/0.94 um (about 0.125% a step, -0.5 to +0.375% around code 4), the
level row met its 30 mismatch samples at tt with a worst of 0.418% (sample 24), and the fine
code sat at an end of its range in 7 of 30. The correction that the samples needed at their
best R3 code had a standard deviation of 0.35%, from -0.73 to +0.78%, against the 0.24% that
the offsets alone were expected to give. The segments are now 2/0.94 um, about 0.23% a step
(-0.9 to +0.7%), and the same 30 samples gave a worst of 0.129% (sample 12), with codes 0
and 7 chosen once each.

Trim runs now start at the running operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second output in crabgap_analog the trim decks, which ramped the supply and
simulated the core's start-up before the first plateau, stopped again on "timestep too
small" at an npn of the core about 3.6 us into the run: sample 30 of trim, and samples 19 and
30 of trim1v0, at tt with the 10 ns step limit. A 5 ns limit let them finish, but the trim
bench then took about 40 min for its 30 samples on two cores against 21 min. On 300 samples
of the earlier decks two samples also stopped (Mismatch at tt). The search measures settled
levels, and the start-up has its own benches, so every trim deck now starts powered and
enabled from its DC operating point with the core's nodesets, with plateaus of 8 us and a
50 ns step limit. Sample 19's deck ran in 12.8 s in place of 46 s at 10 ns and 70 s at 5 ns,
and its VREF1V0 at codes 17 to 19 came within 3.3 uV of the 5 ns run's.

VREF1V0 during a wake
~~~~~~~~~~~~~~~~~~~~~

The second buffer has no precharge. When PD falls its output follows VTAP up from VSS, and in
the wake of ``make plots`` (wake_curve at tt, EN1V0 at 1, 17:43 UTC) it overshoots to about
1.16 V, close to VDDA, rings down to 0.76 V and settles within 0.5 % about 2.3 us after PD
falls, 1.7 us before READY. The overshoot comes while PRE holds the main buffer off and the
core's tap is still rising; the second output's row only judges VREF1V0 at READY and later,
and wake1v0 prints the peak (peak_mv) without a limit. A load that must not see more than
VREF1V0 should wait for READY, as for VREF.

Drawing the second buffer
~~~~~~~~~~~~~~~~~~~~~~~~~

The PMOS row's 8 um fingers under a channel of about 13 tracks left P+ active more than 20 um
from the only n-tap above the channel, which the kit's LU.a refused in 10 places. A second
n-tap runs under the row inside the well.

In the first layout the tap tree's nets (T0 to T7, PAIR0 to PAIR3, QUAD0 and QUAD1, TAP) ran on
the spine and carried about 70 fF each, and the phase margin at tt was 69.9 deg against 80.7
deg on the schematic. Taking all extracted capacitors away gave 83.2 deg, the tap tree's alone
79.6 deg. Those nets now join their tracks on short Metal4 lines near their pins and the fine
segments are drawn in reverse order, which leaves about 30 fF a node and 73.1 deg at tt. A
first try at that spacing loop compared floating-point positions and never ended; the script
now steps 0.9 um against a 0.8 um limit.

EN1V0 latch in the flow
~~~~~~~~~~~~~~~~~~~~~~~

PD is the enable of the EN1V0 latch, and OpenSTA reports an unclocked latch unless PD has a
clock. With a clock on PD for the whole flow, the clock tree builder took PD for a clock net
and built a tree over the resets and EN1V0_ON, and the final report's image step then stopped
on a pin with a null net and hung. The clock on PD is now made only once the tree is built
(flow/post_cts.tcl sources the SDC again), asynchronous to CLK, with EN1V0 bound to it by the
same 10 ns as PD and ALIVE.

Crossings of the second output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings-tc1v0 crossings-line1v0 crossings-psrr1v0 crossings-bufloop1v0`` (2026-12-26
17:16 UTC, every leaf drawn, the netlists of commit 544c33e) met every row at the six
crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Box TC (ppm/C)
     - Line (mV)
     - PSRR at 10 kHz (dB)
     - Phase margin (deg)
   * - ss_cold_hv
     - 12.48
     - 0.640
     - 42.40
     - 75.24
   * - ff_hot_lv
     - 12.91
     - 0.435
     - 44.01
     - 72.28
   * - ss_hot
     - 12.67
     - 0.623
     - 41.78
     - 75.74
   * - ff_cold
     - 12.85
     - 0.429
     - 44.76
     - 71.07
   * - ss_cold_bcs
     - 17.99
     - 0.731
     - 42.79
     - 69.35
   * - ff_hot_wcs
     - 18.51
     - 0.344
     - 44.14
     - 75.71

ss_hot (ss, 1.14 V, 85 C) is the corner with the least loop gain, where the plan puts the
risk to the margin; its PSRR is the lowest of all (41.78 dB). The limits are those of the
project rows (80 ppm/C, 3.3 mV, 40 dB, 60 deg).

Corners outside CI
------------------

CI judges every row at tt, ss_cold and ff_hot only. The specification's ranges (0 to 85 C
and 1.14 to 1.32 V at every process corner) also allow the crossings below, with the
passives at the other end from the transistors, and we run them outside CI from
corners/crabgap_crossings.toml. That configuration has its own corners and a copy of each
limit of signoff/crabgap.limits.toml that its benches print, because an included file
cannot override the locked corners. Every run goes through
corners/crossings.tcl, which calls ``signoff sim`` with one core and its own output folder
under build/crossings and keeps one log a run. ``make crossings`` runs the short benches of
each block (tc, coreloop, bufloop, line, psrr, startup) at every crossing, ``make
wake-crossings`` runs the wake bench at ss_hot and ff_hot_wcs, ``make dr3``,
``make dr8`` and ``make dr9`` run the open items of doc/design_review.rst, and
``tclsh corners/crossings.tcl rst`` prints the table below from the logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA and VDDD
     - Temperature
     - res, cap, hbt
   * - ss_cold_hv
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_hot_lv
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ff_hot_vddd_low
     - ff
     - VDDA 1.32 V, VDDD 1.14 V
     - 85 C
     - bcs
   * - ss_cold_code0, ss_cold_code31
     - ss
     - 1.14 V
     - 0 C
     - wcs, trim_code 0 or 31

Note that tc sweeps its own temperature from 0 to 85 C and line sweeps its own supply, so
tc ignores the corner's temperature and line its supply. For tc, ss_cold_hv and ss_hot
repeat what CI's ss_cold runs (tc_box is judged at 1.14, 1.2 and 1.32 V), ff_hot_lv and
ff_cold repeat ff_hot, and only the two passive crossings are new. The line row of the
crossings configuration is judged at the corner's temperature, where the locked row runs at
27 C.

Results
~~~~~~~

All runs are on the schematics of commit c0d382b, made on 2026-12-25 with the command in
their row, except coreloop, which was run again at 21:16 on the loop probe of commit a0fa23c
(double injection, PTAT loop opened at GP). The two DR-8 wake runs were made from copies of the worktree, before the runner
gave each run its own folder. A wake run took 24 to 28 minutes of one core on the loaded
machine, and the iq run at ff_hot is there as the reference for DR-9.

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 8 38

   * - Case
     - Figure
     - Limit
     - Result
     - Run
   * - ff_cold, bufloop
     - buffer_phase_margin: 74.1199 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ff_cold corners/crabgap_crossings.toml bufloop --corner ff_cold``, 2026-12-25 19:23 UTC
   * - ff_hot_lv, bufloop
     - buffer_phase_margin: 75.4216 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ff_hot_lv corners/crabgap_crossings.toml bufloop --corner ff_hot_lv``, 2026-12-25 19:22 UTC
   * - ff_hot_wcs, bufloop
     - buffer_phase_margin: 82.6757 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ff_hot_wcs corners/crabgap_crossings.toml bufloop --corner ff_hot_wcs``, 2026-12-25 19:23 UTC
   * - ss_cold_bcs, bufloop
     - buffer_phase_margin: 88.1304 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ss_cold_bcs corners/crabgap_crossings.toml bufloop --corner ss_cold_bcs``, 2026-12-25 19:23 UTC
   * - ss_cold_hv, bufloop
     - buffer_phase_margin: 84.4998 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ss_cold_hv corners/crabgap_crossings.toml bufloop --corner ss_cold_hv``, 2026-12-25 19:22 UTC
   * - ss_hot, bufloop
     - buffer_phase_margin: 88.3894 deg
     - at least 60
     - pass
     - ``signoff sim -j 1 --out build/crossings/bufloop/ss_hot corners/crabgap_crossings.toml bufloop --corner ss_hot``, 2026-12-25 19:22 UTC
   * - ff_cold, coreloop
     - ptat_loop_phase_margin: 83.7916 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_cold corners/crabgap_crossings.toml coreloop --corner ff_cold``, 2026-12-25 21:16 UTC
   * - ff_cold, coreloop
     - ctat_loop_phase_margin: 53.6773 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_cold corners/crabgap_crossings.toml coreloop --corner ff_cold``, 2026-12-25 21:16 UTC
   * - ff_hot_lv, coreloop
     - ptat_loop_phase_margin: 84.5513 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_hot_lv corners/crabgap_crossings.toml coreloop --corner ff_hot_lv``, 2026-12-25 21:16 UTC
   * - ff_hot_lv, coreloop
     - ctat_loop_phase_margin: 59.77 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_hot_lv corners/crabgap_crossings.toml coreloop --corner ff_hot_lv``, 2026-12-25 21:16 UTC
   * - ff_hot_wcs, coreloop
     - ptat_loop_phase_margin: 83.295 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_hot_wcs corners/crabgap_crossings.toml coreloop --corner ff_hot_wcs``, 2026-12-25 21:18 UTC
   * - ff_hot_wcs, coreloop
     - ctat_loop_phase_margin: 63.5153 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ff_hot_wcs corners/crabgap_crossings.toml coreloop --corner ff_hot_wcs``, 2026-12-25 21:18 UTC
   * - ss_cold_bcs, coreloop
     - ptat_loop_phase_margin: 84.5282 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_cold_bcs corners/crabgap_crossings.toml coreloop --corner ss_cold_bcs``, 2026-12-25 21:18 UTC
   * - ss_cold_bcs, coreloop
     - ctat_loop_phase_margin: 56.4043 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_cold_bcs corners/crabgap_crossings.toml coreloop --corner ss_cold_bcs``, 2026-12-25 21:18 UTC
   * - ss_cold_hv, coreloop
     - ptat_loop_phase_margin: 84.0996 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_cold_hv corners/crabgap_crossings.toml coreloop --corner ss_cold_hv``, 2026-12-25 21:15 UTC
   * - ss_cold_hv, coreloop
     - ctat_loop_phase_margin: 59.3166 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_cold_hv corners/crabgap_crossings.toml coreloop --corner ss_cold_hv``, 2026-12-25 21:15 UTC
   * - ss_hot, coreloop
     - ptat_loop_phase_margin: 84.6923 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_hot corners/crabgap_crossings.toml coreloop --corner ss_hot``, 2026-12-25 21:16 UTC
   * - ss_hot, coreloop
     - ctat_loop_phase_margin: 66.5399 deg
     - at least 45
     - pass
     - ``signoff sim -j 1 --out build/crossings/coreloop/ss_hot corners/crabgap_crossings.toml coreloop --corner ss_hot``, 2026-12-25 21:16 UTC
   * - ff_hot, iq
     - supply_current_pd: 110.578 nA
     - at most 200
     - pass
     - ``signoff sim -j 1 --out build/crossings/iq/ff_hot corners/crabgap_crossings.toml iq --corner ff_hot``, 2026-12-25 20:53 UTC
   * - ff_hot_vddd_low, iq
     - supply_current_pd: 113.346 nA
     - at most 200
     - pass
     - ``signoff sim -j 1 --out build/crossings/iq/ff_hot_vddd_low corners/crabgap_crossings.toml iq --corner ff_hot_vddd_low``, 2026-12-25 20:03 UTC
   * - ff_cold, line
     - line_regulation: 0.274618 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ff_cold corners/crabgap_crossings.toml line --corner ff_cold``, 2026-12-25 19:23 UTC
   * - ff_hot_lv, line
     - line_regulation: 0.264968 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ff_hot_lv corners/crabgap_crossings.toml line --corner ff_hot_lv``, 2026-12-25 19:23 UTC
   * - ff_hot_wcs, line
     - line_regulation: 0.221693 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ff_hot_wcs corners/crabgap_crossings.toml line --corner ff_hot_wcs``, 2026-12-25 19:24 UTC
   * - ss_cold_bcs, line
     - line_regulation: 0.464089 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ss_cold_bcs corners/crabgap_crossings.toml line --corner ss_cold_bcs``, 2026-12-25 19:24 UTC
   * - ss_cold_hv, line
     - line_regulation: 0.414817 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ss_cold_hv corners/crabgap_crossings.toml line --corner ss_cold_hv``, 2026-12-25 19:23 UTC
   * - ss_hot, line
     - line_regulation: 0.417157 mV
     - at most 2
     - pass
     - ``signoff sim -j 1 --out build/crossings/line/ss_hot corners/crabgap_crossings.toml line --corner ss_hot``, 2026-12-25 19:23 UTC
   * - ff_cold, psrr
     - psrr_10k: 46.25213 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ff_cold corners/crabgap_crossings.toml psrr --corner ff_cold``, 2026-12-25 19:25 UTC
   * - ff_hot_lv, psrr
     - psrr_10k: 46.24308 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ff_hot_lv corners/crabgap_crossings.toml psrr --corner ff_hot_lv``, 2026-12-25 19:24 UTC
   * - ff_hot_wcs, psrr
     - psrr_10k: 44.41886 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ff_hot_wcs corners/crabgap_crossings.toml psrr --corner ff_hot_wcs``, 2026-12-25 19:25 UTC
   * - ss_cold_bcs, psrr
     - psrr_10k: 45.45759 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ss_cold_bcs corners/crabgap_crossings.toml psrr --corner ss_cold_bcs``, 2026-12-25 19:25 UTC
   * - ss_cold_hv, psrr
     - psrr_10k: 42.94897 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ss_cold_hv corners/crabgap_crossings.toml psrr --corner ss_cold_hv``, 2026-12-25 19:24 UTC
   * - ss_hot, psrr
     - psrr_10k: 43.16091 dB
     - at least 40
     - pass
     - ``signoff sim -j 1 --out build/crossings/psrr/ss_hot corners/crabgap_crossings.toml psrr --corner ss_hot``, 2026-12-25 19:24 UTC
   * - ff_cold, startup
     - core_startup: 598.62 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ff_cold corners/crabgap_crossings.toml startup --corner ff_cold``, 2026-12-25 20:14 UTC
   * - ff_hot_lv, startup
     - core_startup: 597.948 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ff_hot_lv corners/crabgap_crossings.toml startup --corner ff_hot_lv``, 2026-12-25 20:12 UTC
   * - ff_hot_wcs, startup
     - core_startup: 604.633 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ff_hot_wcs corners/crabgap_crossings.toml startup --corner ff_hot_wcs``, 2026-12-25 20:16 UTC
   * - ss_cold_bcs, startup
     - core_startup: 597.389 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ss_cold_bcs corners/crabgap_crossings.toml startup --corner ss_cold_bcs``, 2026-12-25 20:15 UTC
   * - ss_cold_hv, startup
     - core_startup: 602.712 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ss_cold_hv corners/crabgap_crossings.toml startup --corner ss_cold_hv``, 2026-12-25 20:12 UTC
   * - ss_hot, startup
     - core_startup: 603.128 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup/ss_hot corners/crabgap_crossings.toml startup --corner ss_hot``, 2026-12-25 20:13 UTC
   * - ff_hot, startup_forced
     - core_startup_forced: 643.802 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup_forced/ff_hot corners/crabgap_crossings.toml startup_forced --corner ff_hot``, 2026-12-25 19:26 UTC
   * - ss_cold, startup_forced
     - core_startup_forced: 580.594 mV
     - at least 552, at most 648
     - pass
     - ``signoff sim -j 1 --out build/crossings/startup_forced/ss_cold corners/crabgap_crossings.toml startup_forced --corner ss_cold``, 2026-12-25 19:25 UTC
   * - ff_cold, tc
     - tc_box: 8.42701 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ff_cold corners/crabgap_crossings.toml tc --corner ff_cold``, 2026-12-25 19:20 UTC
   * - ff_hot_lv, tc
     - tc_box: 8.23092 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ff_hot_lv corners/crabgap_crossings.toml tc --corner ff_hot_lv``, 2026-12-25 19:20 UTC
   * - ff_hot_wcs, tc
     - tc_box: 22.974 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ff_hot_wcs corners/crabgap_crossings.toml tc --corner ff_hot_wcs``, 2026-12-25 19:20 UTC
   * - ss_cold_bcs, tc
     - tc_box: 14.5957 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ss_cold_bcs corners/crabgap_crossings.toml tc --corner ss_cold_bcs``, 2026-12-25 19:20 UTC
   * - ss_cold_hv, tc
     - tc_box: 15.9504 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ss_cold_hv corners/crabgap_crossings.toml tc --corner ss_cold_hv``, 2026-12-25 19:19 UTC
   * - ss_hot, tc
     - tc_box: 15.8998 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc/ss_hot corners/crabgap_crossings.toml tc --corner ss_hot``, 2026-12-25 19:20 UTC
   * - ff_hot_vddd_low, tc_split
     - tc_box_split: 8.42008 ppm/C
     - at most 80
     - pass
     - ``signoff sim -j 1 --out build/crossings/tc_split/ff_hot_vddd_low corners/crabgap_crossings.toml tc_split --corner ff_hot_vddd_low``, 2026-12-25 19:27 UTC
   * - ff_hot_wcs, wake
     - wake_settle: 1.5494 us
     - at most 5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ff_hot_wcs corners/crabgap_crossings.toml wake --corner ff_hot_wcs``, 2026-12-25 20:47 UTC
   * - ff_hot_wcs, wake
     - ready_time: 3.92494 us
     - at most 5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ff_hot_wcs corners/crabgap_crossings.toml wake --corner ff_hot_wcs``, 2026-12-25 20:47 UTC
   * - ff_hot_wcs, wake
     - ready_valid: 0.000535341 %
     - at most 0.5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ff_hot_wcs corners/crabgap_crossings.toml wake --corner ff_hot_wcs``, 2026-12-25 20:47 UTC
   * - ss_cold_code0, wake
     - wake_settle: 2.03085 us
     - at most 5
     - pass
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code0``, 2026-12-25 18:54 UTC
   * - ss_cold_code0, wake
     - ready_time: 3.92539 us
     - at most 5
     - pass
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code0``, 2026-12-25 18:54 UTC
   * - ss_cold_code0, wake
     - ready_valid: 0.00127543 %
     - at most 0.5
     - pass
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code0``, 2026-12-25 18:54 UTC
   * - ss_cold_code31, wake
     - wake_settle: no figure
     - -
     - run failed
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code31``, 2026-12-25 18:54 UTC
   * - ss_cold_code31, wake
     - ready_time: no figure
     - -
     - run failed
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code31``, 2026-12-25 18:54 UTC
   * - ss_cold_code31, wake
     - ready_valid: no figure
     - -
     - run failed
     - ``signoff sim corners/crabgap_crossings.toml wake --corner ss_cold_code31``, 2026-12-25 18:54 UTC
   * - ss_hot, wake
     - wake_settle: 1.62254 us
     - at most 5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ss_hot corners/crabgap_crossings.toml wake --corner ss_hot``, 2026-12-25 20:16 UTC
   * - ss_hot, wake
     - ready_time: 3.92536 us
     - at most 5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ss_hot corners/crabgap_crossings.toml wake --corner ss_hot``, 2026-12-25 20:16 UTC
   * - ss_hot, wake
     - ready_valid: 0.000434378 %
     - at most 0.5
     - pass
     - ``signoff sim -j 1 --out build/crossings/wake/ss_hot corners/crabgap_crossings.toml wake --corner ss_hot``, 2026-12-25 20:16 UTC

Every short bench met its row at every crossing. The passive crossings move tc the most
(22.97 ppm/C at ff_hot_wcs against 8.43 ppm/C at ff_cold, which has the same transistors
and supply with bcs passives), and psrr is lowest at ss_cold_hv (42.95 dB). The wake bench met its rows at ss_hot and
ff_hot_wcs, and the project's own wake rows were inside their limits as well (end error
0.00047 % and 0.000022 %, second wake settled at 1.62 us and 1.55 us, ALIVE at 0.27 mV and
0.34 mV in power-down, precharge 1.35 % and 0.35 %), read from the same runs.

Stuck KICK and PRE flops (DR-3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/startup_forced.sp ramps both supplies from 0 V with PD high, as the start-up bench
does, but holds KICK_IN and PRE_IN high through 1 kOhm for the whole run, as if both flops
were stuck set. PRE then hands VREF to the precharge divider, so the row
core_startup_forced judges the core's mid tap T16 (the buffer's input at code 16) with the
limits of core_startup. The core started at ss_cold and at ff_hot, and VREF stayed at the
divider's VDDA/2 (567.3 mV and 659.0 mV, peak 659.4 mV), so a stuck kick does not drive VREF
toward VDDA.

The stuck KICK does move the core, though. T16 sits 21.7 mV low at ss_cold (580.6 mV,
against 602.3 mV from tc at ss_hot, 0 C, which is the same condition) and 45.6 mV high at
ff_hot (643.8 mV, against 598.2 mV from tc at ff_cold, 85 C), only 4.2 mV inside the upper
limit. VDDA draws 95.4 uA at ff_hot and 54.0 uA at ss_cold, which includes the divider and
the buffer's replica. We think the GC preset is the cause: it is gated by KICK alone (see
"GC preset lost at wake"), so while KICK stays high it keeps pulling GCZ and fights OTA2. In
operation PD resets both flops and the sequencer ends KICK, so only a flop stuck set shows
this. The circuit was not changed.

Trim codes 0 and 31 at ss_cold and ff_hot (DR-8, RV-9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake bench takes its code from the parameter trim_code, which the corners ss_cold_code0,
ss_cold_code31, ff_hot_code0 and ff_hot_code31 set (signoff writes a corner's parameters
after the deck, and the last .param wins). Every code is legal, so the bench must finish at
both ends of the trim range. The earlier deck, on the schematic leaves, met every wake row at
code 0 at ss_cold and stopped at 11.92 us on "timestep too small" at node clk at code 31, as
READY of the second wake rose (``make dr8``, 2026-12-25 18:54 UTC).

With every leaf drawn, the attempts at the four corners went as follows (``make dr8`` or the
same ``signoff sim -j 1`` command on a copy of the project with the one change, one core a
run):

.. list-table::
   :header-rows: 1

   * - Solver settings of the wake deck
     - ss_cold, code 0
     - ss_cold, code 31
     - ff_hot, code 0
     - ff_hot, code 31
   * - gear, reltol 1e-4, abstol 1e-11, vntol 1e-7, KLU (2026-12-26 10:09 UTC)
     - met, 3.24 us
     - stopped at 4.72 us at an npn of Q1
     - stopped at 7.00 us at node clk, as PD rose
     - met, 2.04 us
   * - the same with a 20 ns step limit (10:19 UTC)
     -
     - stopped at 1.60 us at node clk
     -
     -
   * - the same without the step limit and with 2 ns clock edges (10:32 UTC)
     -
     - stopped at 8.32 us at an npn of Q2, as the second wake began
     -
     -
   * - vntol 1e-7 and KLU with rshunt 1e12 (10:32 UTC)
     -
     - met, 3.19 us
     -
     -
   * - the committed deck: vntol 1e-7, KLU, rshunt 1e12 (``make dr8``, 10:52 UTC)
     - met, 3.20 us
     - met, 3.19 us
     - met, 2.04 us
     - met, 2.04 us

The figures are wake_settle. Each stop fell at a different place, a clock edge or an npn near
zero current, and a small change elsewhere moved it, so we take these for the solver losing
its way rather than for a fault of the circuit. With the committed deck every run finished and met
every wake row and the project's own wake rows: READY at 3.925 us at ss_cold and 3.925 us at
ff_hot, VREF 0.051 and 0.049 % from its final value at READY at ss_cold (codes 0 and 31) and
under 0.001 % at ff_hot, the second wake settled at 2.12 to 2.14 us, ALIVE at most 0.24 mV in
power-down, the precharge within 2.17 % of VDDA/2, and VREF settling at 554.50 and 640.46 mV
at ss_cold and 550.78 and 636.13 mV at ff_hot (codes 0 and 31). Each run took 1115 to 1146 s
of one core. rshunt puts 1e12 Ohm from every node to
ground, 0.6 pA at 0.6 V, which no figure of the bench can see, and it keeps nodes that a
device at zero current leaves nearly floating from making the matrix singular. The committed
deck carries it.

Controls from a lower VDDD (DR-9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot_vddd_low, VDDA is at 1.32 V and the sequencer's supply at 1.14 V. bench/tc_split.sp
is tc with EN and TRIM4 driven from VDDD. It gave 8.42 ppm/C with the re-driven EN within
2.1 uV of VDDA and EN_N at most 0.31 mV, against 8.43 ppm/C and the same VREF to 0.01 mV from
tc at ff_cold, where the controls come from VDDA. iq gave 113.3 nA in power-down (at most
200 nA), against 110.6 nA at ff_hot with both supplies at 1.32 V, so the lower VDDD adds
2.8 nA. The sequencer drew 0.64 uA once READY had risen (0.84 uA at 1.32 V).

Mismatch at tt
~~~~~~~~~~~~~~

``make mc`` runs tc, trim and psrr on 300 fixed-seed mismatch samples at tt, with the
locked configuration (``signoff sim -j N --out build/mc/BENCH signoff/crabgap.toml BENCH
--corner tt --samples 300``), and corners/mc_table.tcl reads each sample's figure from its
log. The samples are seeds 1 to 300, so the first 30 are those of CI. A sample without a
figure is listed, never averaged over. The runs below have every leaf drawn and the npn
array at 16 and 128:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Samples with a figure
     - Worst
     - Mean
     - Sigma
     - Limit
     - Result
     - Run
   * - tc
     - box_ppm (ppm/C)
     - 300
     - 58.83 (sample 31)
     - 18.75
     - 13.39
     - at most 120 (tc_box_mismatch)
     - pass
     - 2026-12-26 11:23 UTC, ``-j 3``
   * - trim
     - error_pct (%)
     - 298
     - 0.2304 (sample 195)
     - 0.1150
     - 0.0656
     - at most 0.4 (trimmed_error_mismatch)
     - samples 149 and 208 stopped
     - 2026-12-26 14:22 UTC, ``-j 5``, clean clone of 10b723e
   * - psrr
     - psrr_db (dB)
     - 300
     - 42.49 (sample 85)
     - 43.64
     - 0.374
     - at least 40 (psrr_10k)
     - pass
     - 2026-12-26 14:22 UTC, ``-j 1``, clean clone of 10b723e

Sigma is the sample standard deviation. The locked configuration has no sampled row for
psrr, so signoff judged only the plain tt run there, and the worst sample is compared with
psrr_10k's limit here.

The trim and psrr runs were made on a clean clone of 10b723e (build with ``make build``,
then ``make mc-trim MC_JOBS=5`` and ``make mc-psrr`` side by side, while other work ran on the
machine); the tc run is of the same netlist and decks. An earlier trim run, before the trim
decks' last solver options, stopped on samples 11, 52 and 94 of the 147 it reached (11:14
UTC), and those three finish now. Two others still stop: samples 149 and 208 end on
"timestep too small" at 3.63 and 3.71 us, while the core starts, at node en_in and at an npn
of Q2. Each trim run simulates the core's start-up before its first plateau, and the solver
options only make that rarer, so the trim row stays in signoff/pending (trim_mismatch_300)
until the search no longer needs the start-up. The earlier psrr run had no rshunt and found
no operating point for sample 280; every sample has one now.

The box TC's standard deviation is 13.39 ppm/C, against 19.85 ppm/C on the first array's
schematic (2026-12-25 19:27 UTC, worst 122.05 ppm/C at sample 158, the one sample over
tc_box_mismatch's 120 ppm/C) and 19.04 ppm/C on its drawn core. Every sample found its
operating point by gmin stepping, or by source stepping for sample 254, and none through the
transient fallback (see "Shorted npn dummies in the extracted core"). The row is held before
trim, and the R3 trim moves the level but not the slope, so trimming does not help here.

Not run
~~~~~~~

The trim search was not run at the crossings, since one search takes about 28 s of one core
with up to five transients. iq was run at ff_hot and ff_hot_vddd_low only, the wake bench
at ss_hot, ff_hot_wcs and the four DR-8 corners only, and noise at no crossing. The
crossings, DR-3 and DR-9 runs above are those of 2026-12-25, on the first core and the
schematic leaves; with every leaf drawn only the DR-8 wakes and the mismatch runs were made
again.

Sequencer bench
---------------

The sequencer's logic is simulated in Icarus 13 by bench/seq.tcl, the bench seq of
crabgap.toml. bench/seq_tb.sv wakes the RTL inside the real-number model from a 10 MHz clock,
with ALIVE 1 us after EN as its stimulus, and forces the model's ALIVE low for the late,
missing and dropping cases. Its 43 checks count clock edges from PD falling. KICK must rise at
edge 3 and last 4 cycles, PRE the next 8, and READY must rise at edge 40, or at the 28th edge
after a late or returning ALIVE (SR-3, the late_alive and alive_drop checks). A second wake
after 1 us of PD must repeat the first, with ALIVE low during the PD (SR-2, pd_alive_low and
the second_wake checks). PD is also raised in each phase, on a clock edge and as a 30 ns
pulse, and the clock is stopped, and monitors hold EN to the inverse of PD, keep KICK and PRE
apart and count unknown outputs. bench/seq_reset_tb.sv drives the RTL alone and reads the
four outputs 1 ps after PD rises and at five edges while it stays high, in 13 cases: from
power-up with every flop and the clock gate's latch unknown, from each phase, and with every
flop forced to x just before PD.

EN1V0 is taken by a latch that is open while PD is 1, and EN1V0_ON is EN and the latched value.
The bench now holds EN1V0 at 1 through the older cases and adds checks that EN1V0 toggled
while running (in PRE and after READY) changes neither EN1V0_ON nor the model's VREF1V0 until
the next wake, that a toggle or a pulse during power-down takes effect at the next wake, the
fine step of VREF1V0, and a wake with no clock. Monitors hold EN1V0_ON to the value EN1V0 had
when PD fell, at 0 while PD is 1. The reset test reads EN1V0_ON too, with EN1V0 unknown at
power-up, in 14 cases. With these, ``signoff sim -j 2 signoff/crabgap.toml seq`` (2026-12-26
14:48 UTC) gave failures 0, checks 58 and reset_x 0. A copy of the RTL with EN1V0_ON taken from
EN1V0 directly, without the latch, failed 5 of the 58.

Before the latch, ``signoff sim -j 1 --out /tmp/seq_run signoff/crabgap.toml seq`` (2026-12-26 03:18 UTC) gave
failures 0, checks 43 and reset_x 0, so nothing is missed. The planted fault
alive_drop_holds_count, run on a patched copy of the tree, failed alive_drop_ready_count,
alive_glitch_ready_count and ready_after_settled_alive. The bench cannot see the clock gate,
which only saves current (iq prints seq_ua), nor the timing of the synthesised cells. Note
that the ALIVE term of ready_next is redundant, because the count cannot reach READY_COUNT
while the synchronised ALIVE is low. A copy of the RTL without that term passed every check.

Real-number model
-----------------

model/crabgap_model.sv wraps the sequencer's own RTL and computes VREF from the bandgap's
equations, VREF = gain(code) x (R3/R1 x (dVBE + OTA1 offset) + R3/R2 x (VBE1 + OTA2
offset)) + buffer offset + line term. bench/model.tcl fits its parameters at each corner
(model/fit.tcl, least squares) from block simulations at 0, 27 and 85 C:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives the model
   * - core, both OTAs and the start-up, IB_BUF into a copy of the buffer's bias diode
     - VBE1 (VA), dVBE (VA - VE2), the OTA offsets (VB - VA, VC - VA), the IB_BUF current,
       and T16 at 1.14 and 1.32 V for the line term
   * - the core with every PMOS off, VB, VC and T31 forced to their running values
     - R3/R1 and R3/R2 at T16, and the tap step from every tap
   * - the buffer alone, its input at T16 and its bias at the IB_BUF current
     - the buffer's offset, and its share of the line term
   * - crabgap_analog, one wake with ideal controls in the sequencer's timing
     - ALIVE's delay after EN and the time constants of PRE, the settling and power-down

The buffer deck holds the second buffer as well, on the same input and bias line, at fine
codes 4, 0 and 7. The model takes its gain at code 4 as the string's 5/3, puts what is left
over into a quadratic offset at its output, and takes the fine step from codes 0 and 7, so
VREF1V0 = 5/3 x (1 + FINE_STEP x (code - 4)) x VTAP + offset. A second DC sweep of
crabgap_analog with EN1V0 at 1 checks it, as err1v0_mv (project row
model_vref1v0_vs_transistors, at most 1 mV). At tt it gave 0.075 mV (``signoff sim``,
2026-12-26 15:03 UTC, before the cascode gate switch and the fine segments were changed).

The check is a separate DC sweep of the whole crabgap_analog from 0 to 85 C in 5 C steps at
the corner's supply, which the fit never reads; err_mv is the largest distance over those 18
points. The model carries both OTA offsets because OTA2 alone is worth more than the row
allows: VC sits 1.92 mV below VA at tt (2.15 mV at ss_cold), which is 1.1 mV of VREF
through R3/R2. Its change with temperature is curved, so each offset gets a quadratic term.
The wake is first order, so the model settles from VDDA/2 without the excursion of 5 to
8 mV that the transistors show in the first half microsecond after PRE falls (the wake deck
of the runs below).

Figures of ``make model-records`` (2026-12-26, 03:34 to 03:37 UTC), which runs ``signoff sim
-j 1 --out build/model/fit/CORNER signoff/crabgap.toml model --corner CORNER`` on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - err_mv
     - at
     - Box TC, model
     - Box TC, transistors
     - Line error, 1.14 to 1.32 V
   * - tt
     - 0.061
     - 70 C
     - 3.67 ppm/C
     - 2.44 ppm/C
     - 0.025 mV
   * - ss_cold
     - 0.073
     - 75 C
     - 18.16 ppm/C
     - 15.91 ppm/C
     - 0.048 mV
   * - ff_hot
     - 0.031
     - 55 C
     - 8.48 ppm/C
     - 8.36 ppm/C
     - 0.059 mV

One bench run takes about 50 s of one core. From the same run, the model gives 2.88 to
2.90 mV a code, 0.35, 0.45 and 0.28 mV of line at code 16 (tt, ss_cold, ff_hot), and READY
3.93 us after PD falls.

Planted fault r2_units_miscounted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault gives R2 80 units instead of 90. Every row of crabgap.toml simulates the drawn
core, whose layout the patch does not change, so the fault was run on the schematic in a
copy of the tree at commit a4693ee with the patch applied and circuit/crabgap_core.spice
typed out again, against an unpatched copy, with ``signoff sim -j 1 --schematic signoff/crabgap.toml
model --corner CORNER`` (2026-12-26, 03:30 to 03:37 UTC):

.. list-table::
   :header-rows: 1

   * - Corner
     - r3_r2, without / with
     - Box TC of the model, without / with
     - err_mv, without / with
   * - tt
     - 0.5778 / 0.6500
     - 3.65 / 173.47 ppm/C
     - 0.061 / 0.105
   * - ss_cold
     - 0.5778 / 0.6500
     - 18.15 / 155.67 ppm/C
     - 0.0725 / 0.1235
   * - ff_hot
     - 0.5778 / 0.6500
     - 8.31 / 185.21 ppm/C
     - 0.0405 / 0.0715

The fitted R3/R2 moves by the ratio 90/80, and the model follows the faulty transistors
(their box TC was 173.81, 156.09 and 184.80 ppm/C), so the fault shows in the model's
figures and not in err_mv. On the drawn core it is caught by LVS in crabgap_core.toml.

Planted fault r1_units_miscounted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No fault of CI moved a figure of the model while r2_units_miscounted changed the netlist
alone (RV-8). r1_units_miscounted gives R1 14 units in place of 12 in the generator and in
the layout alike: the dummy at the left end of the resistor table's top row and its mirror at
the right end of the bottom row become R1 units, and the layout script's count is raised to
match, so the drawn core still matches its netlist and only the figures show the slip. The
PTAT current falls by a seventh. On a patched copy (``signoff sim -j 1 signoff/crabgap.toml
model``, 2026-12-26 10:04 UTC) the model's box TC was 219.51, 202.88 and 230.22 ppm/C at tt,
ss_cold and ff_hot, against 3.59, 18.20 and 8.72 ppm/C without the fault, while
model_vs_transistors still held (0.062, 0.091 and 0.056 mV), so the model follows the faulty
transistors. The project row model_tc_box fails at every corner, and CI's fault check names
that row. A first version that turned two R1 units into dummies instead stopped the model
bench at ff_hot on a singular matrix in its ladder deck, which the fault check counts as a
crash and not a catch, so the fault adds units at the row ends instead.

CI on two cores
---------------

With the second output, CI no longer ended within 120 minutes on two cores. The wake with
EN1V0 at 0, wake1v0 (the same 14 us with EN1V0 at 1) and iq (a third transient of the whole
macro for the supply currents) cost 31 to 32, about the same, and 22 to 27 CPU-minutes a
corner, and a clean clone of 544c33e pinned to two cores had not ended after 111 minutes.
The changes below are each kept only where the figures stay within the last digit that their
rows report, unless the entry says why a figure moved.

One wake transient
~~~~~~~~~~~~~~~~~~

bench/wake.tcl is now the only transient of the whole macro in crabgap.toml. It first runs an
operating point of crabgap_analog, with the controls as the sequencer holds them after READY,
once with EN1V0 at 1 and once at 0, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. These are
the running values that each wake is judged against, in place of a second crabgap_analog
simulated through every timepoint. Then one transient of 12.5 us holds:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - What is judged
   * - 0 to 0.5 us
     - PD high with EN1V0 at 1 and the clock running: pd_na (VDDA) and seq_pd_ua (VDDD),
       averaged over the last three clock periods
   * - 0.5 to 6 us
     - Wake with both outputs: VREF's wake figures against the running value with EN1V0 at
       1, VREF1V0's, and on_both_ua over the last 0.5 us
   * - 6 to 7 us
     - Short power-down, EN1V0 falls at 6.5 us: alive_pd_v
   * - 7 to 12.5 us
     - Wake with VREF alone: VREF's wake figures against the running value with EN1V0 at 0,
       and on_ua over the last 0.5 us

A failed operating point, a core current under 10 uA in either mode, or VREF1V0 under 0.9 V
stops the bench before the transient, and every check of the old decks stays: no figure while
the core is not running at the end of a wake (DR-4), none while a wake has not settled by its
end, and none while READY rose inside a current window. bench/wake.tcl reads every figure
from the log and stops on an ngspice error or a failed measure (tests/wake.test).

The wake rows of the specification are now the worse of the two wakes, so they hold with
EN1V0 at 1 too (RV-14). Three figures moved for that reason, not through the merge. Runs of
``signoff sim`` of the wake on 9eb42f3's bench (2026-12-27 00:35 to 00:54 UTC, one per corner
side by side), against the README's figures of the separate decks:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settle_us, separate wake (EN1V0 at 0) / merged
     - 2.26 / 2.38
     - 3.43 / 3.50
     - 2.04 / 2.17
   * - ready_error_pct, separate / merged
     - 0.0015 / 0.0182
     - 0.125 / 0.154
     - 0.0005 / 0.0182
   * - end_error_pct, separate / merged
     - 0.00096 / 0.0115
     - 0.00087 / 0.0155
     - 0.000001 / 0.0158
   * - pd_na (iq, EN1V0 at 1) / merged
     - not run / 4.48
     - not run / 0.79
     - 136.0 / 136.3
   * - on_ua (iq) / merged
     - 34.99 / 35.00
     - not run / 29.47
     - not run / 45.10
   * - on_both_ua (wake1v0) / merged
     - 48.21 / 48.21
     - not run / 40.20
     - not run / 62.83
   * - ready_error_pct of VREF1V0 (wake1v0) / merged
     - 0.0042 / 0.0036
     - 0.1286 / 0.1286
     - 0.0001 / 0.0001

At ss_cold the worse wake is now the one with both outputs (settle_1_us 3.50 us, against 1.96
us for the wake with VREF alone). At tt and ff_hot the second wake, with EN1V0 at 0 after a
wake with both outputs, is the worse one: 5.5 us after PD falls its T16 still sits 64 uV
above the running value at tt and VREF 68 uV (the figures of the separate deck, whose two
wakes both ran with EN1V0 at 0, were under 6 uV). So something of the first wake's second
output, which the next power-down does not clear within 1 us, slows the core's tail. It is
about 30 times inside the 0.5 % of ready_valid. The second buffer's switch on VTAP (RV-15) is
the first suspect and has not been looked at further.

Time of the merged wake
~~~~~~~~~~~~~~~~~~~~~~~

The merged wake took 1135, 1135 and 1160 s of CPU at tt, ss_cold and ff_hot (the runs above,
``/usr/bin/time`` on ``signoff sim -j 1``, with five to eight other ngspice runs on the
machine's eight cores), about 19 CPU-minutes a corner against some 84 for the three separate
transients. That is above the plan's 12. Slices of the same deck at tt, run by hand with
ngspice's rusage, show where it goes (2026-12-27 00:24 to 00:32 UTC, same load):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Slice
     - Step limit
     - Accepted timepoints
     - Iterations
     - CPU s
   * - PD high, clock gated, 1 us
     - 2 ns
     - 1177
     - 4373
     - 69
   * - PD high, clock gated, 1 us
     - 50 ns
     - 690
     - 3288
     - 52
   * - PD high 1 us, then 2 us of a wake
     - 2 ns
     - 4412
     - 20329
     - 255
   * - PD high 1 us, then 2 us of a wake
     - 10 ns
     - stopped on "timestep too small" at node clk, 1.27 us
     -
     - 104

With the flops' clock gated, every edge of the running CLK still costs some 30 timepoints at
the clock pin, the gate and its breakpoints, so the quiet stretches are set by the clock and
not by the 2 ns step limit. The whole deck with a 50 ns limit took 976 s against 1047 s with
2 ns (7 %), moved settle_1_us from 2.2368 to 2.2259 us and t16_over_pct from 6.44 to 6.14,
and a 10 ns limit stopped as above, so the limit stays at 2 ns. The first power-down was cut
from 1 us to 0.5 us (its currents start from the operating point and are averaged over three
clock periods; pd_na stayed at 4.4751 nA at tt). The wakes were not shortened, since each runs
1.6 us past READY and the end error of SR-1 is taken in its last 0.5 us, where the tail
above is still moving.

Sequencer clock in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock gate now also closes while PD is 1 (GATE is READY or PD, inverted), since the chip's
clock keeps running between frames (RV-17). With PD high and CLK at 10 MHz, VDDD drew 2.950 uA
at tt and 4.567 uA at ff_hot with the old RTL, and 0.148 and 0.769 uA with the gate (the kit's
std cells on transistors from build/crabgap_seq.spice, a 2 us transient averaged over its last
microsecond, 2026-12-27). The wake bench prints it as seq_pd_ua (0.150, 0.107 and 0.771 uA in
the runs above), and the project row sequencer_pd_current holds it to 1.5 uA at ff_hot.
The sequencer's bench now makes 72 checks (58 before): the gated clock does not toggle over
224 CLK edges in power-down, and the first rising edge after PD falls reaches the
synchronisers with PD falling in the low and in the high phase of CLK, with KICK, PRE and
READY at the same edges as before. Run on copies, the old RTL failed pd_clock_gated, a gate
that opens one cycle late failed 18 checks and a gate without its latch 15. The flow routes
with no violation (slack 8.687/0.440 ns slow, 9.428/0.153 ns fast).

With no clock in power-down, nothing but PD's rising edge resets the flops. In RTL simulation
a PD that is 1 from time zero without an edge (a variable declared as 1, or a constant assign)
therefore leaves every flop unknown, and READY stays unknown after PD falls. The model's
testbench declared PD that way, and its Icarus run then never ended. It now raises PD at time
zero with ``#0``, after every flop waits on the edge. On the chip PD rises with VDDD while the
supplies ramp, which the port table already asks for.

The start-up leaf without the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no clock the sequencer only inverts PD and holds KICK and PRE in reset, so the start-up
leaf's own deck (bench/startup_startup.sp) now drives crabgap_analog from sources through 1
kOhm in place of the sequencer's transistors. crabgap.toml's startup bench keeps the whole
macro. vref_mv stayed at 596.646, 598.872 and 594.686 mV at tt, ss_cold and ff_hot, and a run
took 52, 55 and 44 s of CPU against 123, 120 and 115 s (``signoff sim -j 1`` of both decks,
2026-12-27 00:09 to 00:18 UTC, on a loaded machine). The old deck also had signoff extract the
sequencer's std cells first. kick_max_v is now KICK after the VDDA re-driver (under 0.4 mV).

A larger truncation tolerance was tried as well: with trtol 30 the merged deck stopped on
"timestep too small" at an npn13G2 instance of the core 1.57 us into the run at tt, and at
ff_hot too (2026-12-27 02:28 UTC), so trtol stays at ngspice's default.

One search for both trim codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/trim.tcl now runs the R3 search with both outputs on (EN1V0 at 1, TRIM1V0 at 4), then
the TRIM1V0 search at the chosen R3 code, and prints error_pct for VREF and error1v0_pct for
VREF1V0, so no R3 search runs twice. trimmed_error is therefore judged with the second
output running. ``signoff sim`` of the merged bench (2026-12-27 01:10 to 01:53 UTC, 30
samples at tt) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - error_pct, R3 search with EN1V0 at 0 (README) / merged
     - 0.0983 / 0.0990
     - 0.1286 / 0.1293
     - 0.1160 / 0.1150
   * - error1v0_pct, trim1v0 (README) / merged
     - 0.1018 / 0.1018
     - 0.1149 / 0.1149
     - 0.0944 / 0.0944
   * - worst of 30 samples, error_pct / error1v0_pct
     - 0.2155 (sample 25) / 0.129 (sample 12)
     -
     -

VREF moves by about 4 uV between the two modes of EN1V0, which is what moved error_pct in
its last digit. One merged search cost about 75 s of CPU at tt (2274 to 2407 s for the 31
searches of each corner's run at three jobs), in three ngspice runs.

Shorter plateaus did not pay. With 4 us plateaus in place of 8 us, the first run's jump from
code 8 to 24 had not settled at ss_cold (VREF moved 186 uV between the two windows). With 8
us after a jump of more than two codes and 4 us after a step, every figure of the 30 samples
at tt and of ss_cold and ff_hot came out the same to the last digit, but the 30 samples took
2304 s, the same as before. A run's cost lies in its first microseconds and in each code
change, not in the flat stretches: on sample 5 at tt, a run with one code cost 2 s to 0.01
us, 14 s to 2 us and 17 s to 4 us, and one with three codes 25.5 s to 12 us. An ``op`` for
each code after an ``alter`` needed dynamic gmin stepping each time (35 s for three codes),
and so did a DC sweep over a code index (33 s). The bench keeps its 8 us plateaus.

``make mc-trim MC_JOBS=3`` on the bench of a2c5b26 (2026-12-27 02:57 to 04:54 UTC, the
mismatch run of the merged search) finished all 300 samples at tt. error_pct: worst 0.2332 %
(sample 117), mean 0.1204 %, sigma 0.0672 %. error1v0_pct: worst 0.3331 % (sample 163), mean
0.0684 %, sigma 0.0396 %. Both are inside their rows' 0.4 % and 0.5 %, and the first 30
samples are CI's (0.2155 % and 0.129 %). Samples 163 and 236 end at fine code 7, the top of
the fine range: in sample 163 VREF1V0 sits 11 mV low at the nominal code, and the next R3
code would put VREF 0.42 % off, so the fine range and not the R3 code limits these samples.

Trim search from operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither tap tree carries DC current, so the R3 string's taps T0 to T31 and the second
buffer's string taps stay where they are whatever the two codes, and one operating point of
crabgap_analog at one pair of codes predicts both outputs at every pair: VREF is the chosen
tap plus the main buffer's offset (VREF - VTAP), and VREF1V0 is the second buffer's input
point (TAP1V0, moved with VTAP to the chosen tap) over the fine tap's share of its string.
bench/trim.tcl now runs an ``op`` at code 16 and fine code 4, then at the pair that it
predicts, and stops when a run predicts its own pair; the figures are always a run's values,
never a prediction. At tt the run at code 16 predicted VREF at code 17 as 599.40614 mV, and
the run there gave 599.40609 mV. Each run also checks that VTAP and TAP1V0 sit on the taps
of its codes, and that both strings rise by plausible steps, so a tap tree that picks the
wrong tap stops the search instead of steering it.

Both benches were run on this machine on 2026-12-27 (``signoff sim -j 7 --out DIR
signoff/crabgap.toml trim --samples 30``, the transient search on a clean clone of e397ceb,
the new one on 087e762): every one of the 33 searches (three corners and 30 samples) chose
the same R3 code and the same fine code. error_pct and error1v0_pct came out the same to the
printed digit in 32 searches, and error_pct of sample 25 (the worst sample) went from 0.2155
to 0.2156 %, which is the transient's last microsecond against the operating point; vref_mv
moved by 1 uV in samples 8 and 29. core_ua, which no row reads, moved by up to 0.05 uA in the
samples and not at the corners. Each search needs two ``op`` runs (one where code 16 and
fine code 4 are already best) of 3 to 4 s each, against three transient runs of about 25
s in all at tt nominal; the 33 searches took 5.8 CPU-minutes in all, extraction included,
against 18.1 for the transient searches. KLU gave the same operating point to 10 nV, 20 %
sooner than the default solver, so the decks name it. The earlier finding that an ``op``
after each ``alter`` needed gmin stepping still holds, but the search now needs no ``op``
for each code it considers.

``make mc-trim MC_JOBS=6`` on 087e762 (2026-12-27 06:10 to 06:17 UTC) finished all 300
samples at tt with the same summary as the transient search's run of a2c5b26: error_pct worst
0.2332 % (sample 117), mean 0.1204 %, sigma 0.0672 %; error1v0_pct worst 0.3331 % (sample
163), mean 0.0684 %, sigma 0.0396 %.

Fewer temperature points were tried for tc and not kept. With ``dc temp 0 85 8.5`` (11
points) in place of 5 C steps (18 points), the 40 tc runs (``signoff sim -j 7 --out DIR
signoff/crabgap.toml tc --samples 30``, 2026-12-27 06:18 UTC, on 087e762 and on a copy with
the coarser sweep) took 4.2 CPU-minutes in place of 5.3, but the figures moved past their
last digit: tc_box at ss_cold went from 16.3252 to 16.7992 ppm/C, the worst sample (9) from
42.543 to 43.035 ppm/C, and tc_box_typical_stretch from 2.62083 to 2.32852 ppm/C, since the
box's ends and peak fall between the coarser points. tc keeps its 18 points.

Profile of CI
~~~~~~~~~~~~~

No profile of d1cefaa was made: its CI did not end within two hours on two cores (RV-13),
and the review's figures above stand for it. Both profiles below are of ``.ci/run`` on a
clean clone with an empty HOME under ../shared/tools/cpu-profile, which times every ngspice
run. The first is of 9eb42f3 on all eight cores (2026-12-27 01:32 to 02:15 UTC), while
other simulations kept three to five further cores busy. The second is of a2c5b26, whose benches are those of 9eb42f3, under ``taskset -c
0,1`` (2026-12-27 02:57 to 04:23 UTC), while three mismatch runs of the trim bench ran on the other six cores
(their processes were held to cores 2 to 7), so it is not of an idle machine either.
CPU-minutes are user and system time of ngspice, summed over the runs of each
configuration and bench.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14

   * - Configuration and bench
     - Runs
     - CPU-min, 8 cores
     - CPU-min, 2 cores
     - Worst run, 2 cores
   * - crabgap wake
     - 6
     - 61.3
     - 56.7
     - 19.4
   * - crabgap trim
     - 101
     - 44.7
     - 39.3
     - 0.6
   * - crabgap tc
     - 40
     - 15.8
     - 15.8
     - 0.9
   * - crabgap model
     - 18
     - 6.1
     - 5.3
     - 0.8
   * - crabgap startup
     - 3
     - 6.3
     - 5.1
     - 1.7
   * - fault reruns, model
     - 18
     - 5.2
     - 4.8
     - 0.6
   * - crabgap_trim trim
     - 9
     - 3.8
     - 4.0
     - 0.6
   * - crabgap tc1v0
     - 9
     - 3.9
     - 3.2
     - 0.4
   * - crabgap_core tc
     - 9
     - 2.8
     - 3.1
     - 0.5
   * - crabgap_startup startup
     - 3
     - 2.8
     - 3.0
     - 1.0
   * - fault reruns, trim
     - 9
     - 3.4
     - 2.7
     - 0.4
   * - crabgap_ota coreloop
     - 3
     - 2.2
     - 2.5
     - 1.0
   * - crabgap coreloop
     - 3
     - 2.8
     - 2.3
     - 0.8
   * - crabgap_buf1v0 bufloop1v0
     - 3
     - 1.6
     - 1.8
     - 0.8
   * - crabgap bufloop1v0
     - 3
     - 2.0
     - 1.7
     - 0.7
   * - crabgap_buf bufloop
     - 3
     - 1.4
     - 1.6
     - 0.6
   * - crabgap bufloop
     - 3
     - 1.7
     - 1.4
     - 0.5
   * - crabgap psrr1v0
     - 3
     - 1.2
     - 1.0
     - 0.4
   * - crabgap psrr
     - 3
     - 0.8
     - 0.8
     - 0.3
   * - crabgap line1v0
     - 3
     - 0.7
     - 0.5
     - 0.2
   * - crabgap line
     - 3
     - 0.6
     - 0.4
     - 0.2
   * - fault reruns, line
     - 3
     - 0.4
     - 0.4
     - 0.1
   * - crabgap noise
     - 1
     - 0.3
     - 0.2
     - 0.2

In all, ngspice took 171.8 CPU-minutes in the first run and 157.7 in the second, and the
second run took 168.2 CPU-minutes (user and system time of the whole command) and 86.2
minutes of wall time, ending ``283 passed, 0 failed`` with SIGNOFF PASS on all seven
configurations. "fault reruns" are the runs of the [[fault]] checks, whose configuration is
not named in their run folder. The CI budget asks for 120 CPU-minutes and 65 minutes on two
cores, so CI is still about 48 CPU-minutes over, and that before the assembled macro and the
variant (then listed in signoff/pending as ci_budget).

The wake costs about 19 CPU-minutes a corner (19.4 at ss_cold), about the same on two pinned
cores as on the loaded eight, against 31 to 32 for the wake alone on d1cefaa, and takes a
third of the whole.
The merged trim search costs about 75 s of CPU a search and 39 CPU-minutes in all, its 30
samples most of it. Together with tc (40 runs, 16 CPU-minutes) these three benches are 70 %
of the total, so the next levers belong there: fewer ngspice runs a search (each run's first
microseconds and each code change dominate, see One search for both trim codes), a wake whose
quiet stretches cost less than the clock edges of the running CLK, and tc's 30 samples.

Profile of CI on an idle machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim search from operating points in place, ``.ci/run`` was profiled again on a
clean clone of c8ecb63 with an empty HOME, pinned to two cores under
``../shared/tools/cpu-profile OUT taskset -c 0,1 bash .ci/run``, with nothing else running on
the machine (2026-12-27 06:33 to 06:59 UTC). It ended ``266 passed, 0 failed`` with SIGNOFF
PASS on all seven configurations, in 26.3 minutes of wall time and 50.1 CPU-minutes (user and
system time of the whole command), 46.5 of them in ngspice. A clean clone of the same commit
run on all eight cores just before, also alone on the machine, ended the same way in 11.8
minutes and 53.0 CPU-minutes (2026-12-27 06:19 to 06:31 UTC). The table sets this profile
beside the two-core one of a2c5b26 above.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11

   * - Configuration and bench
     - Runs, a2c5b26
     - CPU-min, a2c5b26
     - Runs, c8ecb63
     - CPU-min, c8ecb63
     - Worst run, c8ecb63
   * - crabgap wake
     - 6
     - 56.7
     - 6
     - 21.7
     - 7.6
   * - crabgap trim
     - 101
     - 39.3
     - 63
     - 3.3
     - 0.1
   * - crabgap tc
     - 40
     - 15.8
     - 40
     - 5.2
     - 0.3
   * - crabgap model
     - 18
     - 5.3
     - 18
     - 2.0
     - 0.3
   * - crabgap startup
     - 3
     - 5.1
     - 3
     - 2.5
     - 0.9
   * - fault reruns, model
     - 18
     - 4.8
     - 18
     - 2.0
     - 0.2
   * - crabgap_trim trim
     - 9
     - 4.0
     - 5
     - 0.3
     - 0.1
   * - crabgap tc1v0
     - 9
     - 3.2
     - 9
     - 1.2
     - 0.2
   * - crabgap_core tc
     - 9
     - 3.1
     - 9
     - 1.1
     - 0.2
   * - crabgap_startup startup
     - 3
     - 3.0
     - 3
     - 1.1
     - 0.4
   * - fault reruns, trim
     - 9
     - 2.7
     - 6
     - 0.3
     - 0.1
   * - crabgap_ota coreloop
     - 3
     - 2.5
     - 3
     - 0.9
     - 0.4
   * - crabgap coreloop
     - 3
     - 2.3
     - 3
     - 1.0
     - 0.4
   * - crabgap_buf1v0 bufloop1v0
     - 3
     - 1.8
     - 3
     - 0.6
     - 0.3
   * - crabgap bufloop1v0
     - 3
     - 1.7
     - 3
     - 0.7
     - 0.3
   * - crabgap_buf bufloop
     - 3
     - 1.6
     - 3
     - 0.6
     - 0.2
   * - crabgap bufloop
     - 3
     - 1.4
     - 3
     - 0.6
     - 0.2
   * - crabgap psrr1v0
     - 3
     - 1.0
     - 3
     - 0.3
     - 0.1
   * - crabgap psrr
     - 3
     - 0.8
     - 3
     - 0.3
     - 0.1
   * - crabgap line1v0
     - 3
     - 0.5
     - 3
     - 0.2
     - 0.1
   * - crabgap line
     - 3
     - 0.4
     - 3
     - 0.2
     - 0.1
   * - fault reruns, line
     - 3
     - 0.4
     - 3
     - 0.1
     - 0.1
   * - crabgap noise
     - 1
     - 0.2
     - 1
     - 0.1
     - 0.1
   * - ngspice in all
     - 259
     - 157.7
     - 214
     - 46.5
     -
   * - ``.ci/run`` in all (user and system time)
     -
     - 168.2
     -
     - 50.1
     -

Only the trim search changed between the two commits, yet every other bench costs a half to
a third of what it did. The earlier profile ran while three mismatch runs filled the other
six cores, which share the caches and memory with the pinned two, so its CPU times read high
by a factor of 2 to 3. The trim search itself went from 39.3 to 3.3 CPU-minutes, about 6 s a
search, where the transient search took 25 to 33 s a search on the idle machine (Trim search
from operating points).

The wake now takes 415, 416 and 455 s of CPU for its transient at tt, ss_cold and ff_hot,
and 4 to 5 s for its operating points, so 7.0, 7.0 and 7.7 CPU-minutes a corner: these are
the idle-core figures for the plan's "now" column, within its 12 CPU-minutes a corner. The
levers left untried (a larger step limit in the quiet stretches, shorter wakes) are not
needed for the budget, and both move figures (see Time of the merged wake). CI is within
the budget of 65 minutes and 120 CPU-minutes on two cores, with some 70 CPU-minutes left for
the assembled macro and the variant.

By the lines of the plan's CI budget, the same profile gives:

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14 14

   * - Line of the budget
     - Runs
     - Now, per run
     - Now, in all
     - Budget, in all
   * - crabgap wake (one transient and its operating points a corner)
     - 3
     - 7.0 to 7.7
     - 21.7
     - 36
   * - crabgap tc and tc1v0
     - 49
     - 0.13
     - 6.4
     - 15
   * - crabgap trim, one search of both codes
     - 33
     - 0.1
     - 3.3
     - 10
   * - crabgap startup
     - 3
     - 0.8
     - 2.5
     - 8
   * - crabgap model
     - 3 (18 ngspice runs)
     - 0.7
     - 2.0
     - 4.5
   * - crabgap short DC and AC (line, psrr, bufloop, coreloop, noise and the second output's)
     - 22
     - 0.1
     - 3.4
     - 12
   * - crabgap faults (reruns of model, trim and line)
     - 27
     - 0.1
     - 2.4
     - 8
   * - leaves (core tc, OTA, buffers, start-up, trim)
     - 26
     - 0.2
     - 4.6
     - 14
   * - build, script tests, own rules, DRC, LVS, extraction, flow, sequencer bench
     -
     -
     - 3.6
     - 13

Trim runs from the operating point before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic leaves with the repaired start-up block and second buffer, the 30-sample
trim run (``signoff sim -j 2 --out DIR --schematic signoff/crabgap.toml trim --samples 30``,
2026-12-27 07:56 UTC) gave no figure for sample 2: its second ``op`` (code 15) failed dynamic
and true gmin stepping, source stepping and the transient fallback, on a singular inner node
of an R3 unit. Nodesets on the taps from the first run made sample 2 finish, but then samples
3 and 24 failed the same way at code 19. Each run after the first now writes every node
voltage of its operating point (``print all`` to a file) and the next run sets all of them as
nodesets, since the two runs differ by a few taps and the buffers' inputs. The 30 samples
then finished (about 08:02 UTC), worst error_pct 0.2284 % (sample 25) and error1v0_pct 0.1236 %
(sample 10) on the schematic leaves.

GC preset at a wake (RV-19)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake bench now prints GC minus its running value as KICK ends (gc_kick_1_mv,
gc_kick_2_mv), VREF's lowest value after PRE ends against its running value (dip_1_pct,
dip_2_pct, and dip_pct for the project row wake_dip, at most 3 %), and the part of that dip
below the level PRE left (fall_1_pct, fall_2_pct). On the drawn leaves before the repair
(``signoff sim signoff/crabgap.toml wake --corner C``, 2026-12-27 07:05 to 07:25 UTC), GC sat
16.9, 162.4 and -58.6 mV from its running value at tt, ss_cold and ff_hot in the first wake,
and the dip was 0.78, 32.68 and 0.00 %.

At ss_cold only the preset's 80x trickle copy pulled GC down for nearly all of KICK, since
the 20x PTAT mirror had 4 um gates charged from a 0.5 uA copy, and at ff_hot the trickle share,
still on after ALIVE, set GC 37 mV low. The mirror is now 0.5 um long, the trickle share is a
larger slew assist (about 240x) with switches of its own on KICK and ALIVE_N, so from ALIVE on
the PTAT copy alone sets the replica, and the replica is 19/0.5 um. A development deck of
crabgap_analog driven from sources at the sequencer's timing (schematic leaves, 07:08 to 07:38
UTC) gave GC within -12.1, +21.0 and -5.3 mV of its running value when KICK ends, against
+7.5, +140.8 and -37.0 before. With KICK held high on a running core GC stays within 8 mV of
its own level. Switches 10 um wide on the assist path added 22 to 26 nA of power-down current
at ff_hot through their off leakage, so they are 2 um wide.

The whole macro on the schematic leaves (``signoff sim signoff/crabgap.toml wake --corner C
--schematic``, 08:00 to 08:12 UTC) settles in 1.80 us at tt and 2.12 us at ss_cold, against
3.50 us before, and VREF no longer falls below the level that PRE leaves (fall_1_pct 0.11 %
at ss_cold, where it fell from 557 to 397 mV before). The dip row is still missed at ss_cold
(7.54 %): at 1.14 V PRE holds VREF at VDDA/2 less the divider's error, 554 mV, which is
already 7 % under the running 599 mV, so the dip there measures the precharge level and not
the core. This is the row's first recorded attempt, and it stays in signoff/pending.

On the drawn leaves, in the CI run of 8602aff (2026-12-27 08:51 to 09:18 UTC), GC lands -43,
+61 and -6 mV from its running value when KICK ends in the first wake, against -12, +21 and
-5 mV on the schematic: the drawn start-up block's wiring slows the replica at ss_cold.
wake_settle is 2.30, 2.61 and 2.02 us at tt, ss_cold and ff_hot (3.50 us at ss_cold before),
so ss_cold misses the 2.5 us that the repair aims at, and the dip is 1.34, 9.46 and 0.0015 %,
of which 1.31 and 1.27 % at tt and ss_cold lie below the level that PRE leaves. Both stay in
signoff/pending with this first attempt's figures. With the
CTAT leg on early, the PTAT loop's own tail shows: GP falls 40 to 60 mV below its running
value during the kick, and T16 now overshoots by up to 28 to 33 % while PRE still holds
VREF, against 6.4 % at tt before. No row reads that overshoot, and VREF1V0 follows it (its
wake peak stays near 1.16 V at tt).

Cascode bias of the second buffer (RV-15)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second buffer's cascode gates were switched to VTAP, and the off NMOS of that switch
leaked from VTAP at ff_hot. They now take CASG from a copy of IB (about 1.1 uA) into 21 rhigh
units of 33 kOhm, which puts CASG at 0.72 to 0.75 V at the three corners and 0.65 to 0.81 V at
the crossings, between the input pair's saturation edge and the cascodes'. With the switch
gone, the off pair still drew 0.54 nA of gate current from VTAP at ff_hot, since its tail
sank to 0.18 V, which was worth 0.7 ppm/C, so xmpu4 holds the tail at VDDA while the buffer is
off. On the drawn leaves (``signoff sim signoff/crabgap.toml tc --corner ff_hot`` and ``psrr
--corner ss_cold``, 2026-12-27 08:08 UTC), VREF's box TC at ff_hot with EN1V0 at 0 is 9.09
ppm/C at 1.32 V, against 11.69 before; the same deck with the second buffer's input cut from
VTAP gives 9.11, and with its bias cut as well 9.11, so the off buffer no longer moves VREF.
The 8.65 ppm/C that the buffer was to be held within 0.3 of was read before other leaves
changed, and today's leaves without the buffer give 9.11. VREF's PSRR at ss_cold with EN1V0 at
0 is 41.97 dB against 42.07 before, and 42.12 with the buffer's input cut from VTAP: the off
gate, whose source is now at VDDA, carries 0.15 dB of ripple into VTAP. Both figures are in
signoff/pending.

Large-signal response of the second buffer (RV-16)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/step.sp (DR-19) runs crabgap_analog's leaves with both buffers' inputs cut from VTAP and
driven together from the running VTAP through 1 kOhm with 10 ns edges: 10 mV up and back, then
100 mV down and back, 1.5 us each, 5 pF on each output. It prints each edge's overshoot and
settling to 0.5 % for both outputs, and the project row vref1v0_step_overshoot holds the worse
small edge of VREF1V0 to at most 5 %. A 2 ns step limit is needed: with 5 ns the ringing edges
read up to 4 points more overshoot than at reltol 1e-5. On the drawn leaves before the repair
(07:21 UTC) VREF1V0 overshot the 10 mV step by 39.6, 43.4 and 36.8 % at tt, ss_cold and
ff_hot, and the 100 mV step up by 58 to 78 %, ringing at about 6.5 MHz; VREF stayed within
4.2 % on every edge.

There were two causes. With CASG on VIN, each input step reached VOUT through the cascodes
and Cc. And on a fast rise of VOUT, Cc's current into drain2 cut xm2c off, which left the
pair's 1 uA alone there. The new bias removes the first path, and sinks xmx1 and xmx2 (4/16
um) give each cascode about 0.6 uA more than its input device. The mirror xm3/xm4 carries that
current, so it grew to 24/4 um to hold its share of the offset, which cost 7 deg of margin on
the schematic. The buffer takes 2.8 uA more at tt (supply_current_both 50.99 uA on the
schematic wake at tt). On the schematic leaves the small steps then overshot by at most
0.0001 %, and on the drawn leaves (08:08 UTC) by 3.60, 3.66 and 1.91 % at tt, ss_cold and
ff_hot, with a phase margin of 65.2, 64.9 and 65.0 deg (bufloop1v0). Most of the 9 deg that
the drawing costs sits in the tap tree's wiring (VFB, TAP, T0 to T7), which this change did
not move: without that wiring's capacitance the drawn block has 73.2 deg at ss_cold. In the
wake at tt VREF1V0 no longer rings; it dips once to 0.89 V where it fell to 0.73 V before. Its
peak stays near 1.15 V because it follows VTAP's own overshoot (above).

The sinks and the larger mirror add to the second buffer's offset, so the trim's mismatch run
was repeated on 6836c80 (``make mc-trim MC_JOBS=6``, 2026-12-27 10:00 to 10:07 UTC, drawn
leaves): all 300 samples finished, error1v0_pct worst 0.2602 % (sample 136), mean 0.0682 %,
sigma 0.0415 %, against worst 0.3331 %, mean 0.0684 % and sigma 0.0396 % with the old buffer,
and error_pct worst 0.2322 % (sample 58), mean 0.1097 %, sigma 0.0686 %. Eleven samples end
at fine code 7, the top of the fine range, against two before, and none at code 0.

Drawing the changed leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~

crabgap_startup is 82.6 by 35.65 um now, against 110.14 by 35.65, since the 4 um mirror
gates are gone. crabgap_buf1v0 is 253.78 by 161.15 um, against 201.78 by 153.55: the
cascode bias's 21 rhigh units are a row of their own with a dummy at each end, under Cc, and
xmcb2/xmcb3 share one centroid. Its first DRC run failed LU.b with 14 markers, since the
lower NMOS row grew past the substrate tie between the rows and left the tap tree's NMOS more
than 20 um from a tie; the tie now runs the length of the longer row. Both blocks pass the
kit's DRC, LVS and the project's own rules in their configurations.

Model fit at ff_hot
~~~~~~~~~~~~~~~~~~~

The first CI run with the repaired start-up block (clean clone of e682afa, 2026-12-27 08:13
to 08:45 UTC) ended ``271 passed, 1 failed``: the model bench gave no figure at ff_hot
("no rise through 0.33 after 1.1e-6"), so model_tc_box and model_vref1v0_vs_transistors had
no value there and the fault r1_units_miscounted could catch nothing. bench/model.tcl fitted
PRE's time constant to a step of VREF from 0 V, but with GC preset in time the core now
starts within the kick at ff_hot and the buffer follows VTAP to 0.44 V before PRE begins.
The fit now takes the step from VREF's value as PRE begins (fit::value_at), as the
real-number model's approach() already does, and the run of 8602aff passed.

Profile with the repairs
~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 8602aff above, under ``../shared/tools/cpu-profile OUT taskset -c 0,1 bash
.ci/run`` on a clean clone with an empty HOME and nothing else on the machine, ended ``274
passed, 0 failed`` in 27.0 minutes of wall time and 51.8 CPU-minutes, 48.2 of them in
ngspice. The wake took 21.7 CPU-minutes (7.2 at worst, at ff_hot), trim 3.7, and the new
step bench 1.1 for its three corners. The run of e682afa half an hour before took 32.1
minutes and 61.7 CPU-minutes on the same benches, its wake 28.4 (9.5 at ss_cold), so two
profiles of one idle machine can differ by a sixth; both are within the budget. The run of
6836c80, whose only change draws the second buffer's string rows with one procedure and
leaves its GDS the same on every layer (a KLayout XOR of the two, 2026-12-27 09:31 UTC),
ended ``274 passed, 0 failed`` with every figure the same as 8602aff's, in 26.9 minutes and
51.5 CPU-minutes, 47.7 in ngspice (2026-12-27 09:32 to 09:59 UTC).

The profile of c96ff7b, whose circuits and benches are those of 6836c80, was taken the same
way (2026-12-27 18:43 to 20:21 UTC). It ended ``274 passed, 0 failed`` in 98.2 minutes of
wall time and 187.9 CPU-minutes, 176.2 of them in ngspice. That is inside the 120 minutes
that CI is allowed, but over the budget of 65 minutes and 120 CPU-minutes. Every bench took
3.5 to 3.8 times its CPU time in the profile of c8ecb63. The wake transient took 26.2, 25.7
and 27.4 CPU-minutes at tt, ss_cold and ff_hot (7.0, 7.0 and 7.7 there), and crabgap's
coreloop 4.0 for its three corners (1.0 there). No circuit or bench changed, so the machine
is the likely cause, but no older commit was profiled on it to show this. The miss stands
in signoff/pending as ci_budget.

