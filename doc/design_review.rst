Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and
fixed where a fault could be shown. A second reading of the plan and specification added
the cases SR-1 to SR-3, and a review of the first landing (the whole macro on the schematic)
added RV-1 to RV-6. A review of the landing that drew the core added RV-7 to RV-12, and the
plan of the second output added DR-10 to DR-14, of which DR-11 and DR-13 belong to the
curvature-corrected variant. The review of the landing with the second output added RV-13
to RV-19, and that of the plan for CI and the second output's repairs DR-15 to DR-19; RV-15,
RV-16, RV-19 and DR-19 are the repairs of the second output and the wake. This table keeps
each finding with its failing case, its severity, the fix and the run that covers it today. "Not yet run" means the run belongs to the corner
work and has not been made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-1
     - Supply ramps from 0 V with no clock and the detector biased from the dead core, so
       nothing starts the core.
     - breaks core_startup
     - The start-up block has its own trickle bias from VDDA, gated by EN. Its detector pulls
       GP while ALIVE is low, clock or not.
     - startup bench (whole crabgap, no clock), row core_startup at every corner in CI.
   * - DR-2
     - Legs at VBE1, output copies near 0.6 V: through the Early effect the copy ratio moves
       with temperature and supply and tilts VREF.
     - breaks tc_box
     - Every leg and copy is cascoded from one line, GCAS.
     - tc bench prints copy_ratio_0c and copy_ratio_85c (the output copies against the legs,
       from the voltages across R3, R1 and R2, since the extracted core renumbers its
       devices); tc_box at three supplies in CI.
   * - DR-3
     - An unbounded KICK pulls GP to VSS and drives VREF toward VDDA, and a KICK flop set at
       power-up holds it there.
     - risk, breaks core_startup
     - The GP kick is a bounded sink that acts only while KICK is high and ALIVE is low. PD
       resets the sequencer and must be high while the supplies ramp.
     - wake bench prints peak_vref_mv. startup_forced (KICK and PRE held high from power-up)
       at ss_cold and ff_hot, outside CI: the core starts and VREF stays at VDDA/2, but the
       stuck kick moves T16 by -21.7 and +45.6 mV (design notes, Corners outside CI).
   * - DR-4
     - With the core dead after KICK, PRE leaves VREF near 0.6 V and READY rises on the count.
     - risk, wake rows pass on a dead core
     - READY also needs the synchronised ALIVE. Every bench with the self-biased core prints
       core_ua and prints no row figure when the core is not running.
     - every bench prints core_ua and no row figure on a dead core. CI's planted fault
       ota1_enable_swapped (OTA1's enable and its inverse swapped, so the PTAT loop never
       runs) fails line_regulation, whose bench prints no figure while the core is dead
       (RV-12).
   * - DR-5
     - R2/R1 of 8.6 leaves out the kit's TNF and tilts VREF by about 166 ppm/C.
     - breaks tc_box
     - R2/R1 is set by the tc sweep (90 to 12 units, 7.5).
     - tc_box at every corner. CI's planted fault r2_units_miscounted (the generator
       writes 80 R2 units while the layout keeps 90) fails LVS in crabgap_core.toml
       (RV-12).
   * - DR-6
     - GC starts at VDDA and OTA2 slews it alone, so the core settles near READY.
     - misses the wake budget
     - KICK presets GC through a replica diode. The preset is gated by KICK alone, since
       the PTAT copy that feeds it appears when ALIVE rises (see the design notes).
     - wake bench prints core_settle_us; wake_settle and ready_valid at every corner in CI.
   * - DR-7
     - Core legs take 12 uA and eleven flops at 10 MHz take 2.4 to 3.6 uA.
     - misses the current budget
     - Budget corrected; the sequencer's clock is gated with sg13g2_lgcp_1 after READY, and
       in power-down too (RV-17).
     - wake bench prints seq_ua apart; supply_current_on at tt in CI.
   * - DR-8
     - A five-deep transmission-gate tree at 0.6 V and 1.14 V settles slowly at ss_cold.
     - risk to wake at ss_cold
     - Two switches in series (four groups of eight taps).
     - wake bench at ss_cold in CI. Outside CI, code 0 at ss_cold meets every wake row;
       the run at code 31 stopped on "timestep too small" as READY rose in the second wake,
       and stands in signoff/pending (design notes, Corners outside CI).
   * - DR-9
     - A PMOS switch driven from a lower VDDD is half on and leaks into OTA1.
     - risk to tc_box and power-down current
     - Every control is re-driven by VDDA inverters in crabgap_analog.
     - tc_split and iq with VDDD at 1.14 V and VDDA at 1.32 V at ff_hot, outside CI:
       8.42 ppm/C and 113.3 nA in power-down (design notes, Corners outside CI). ``make dr9``
       now runs the wake in place of iq, and has not been run again.
   * - DR-10
     - The R3 code leaves VREF up to half a step off and the two buffers' offsets differ, which
       VREF1V0 carries five thirds larger, so the second output's 0.5 % is used up at one
       sigma.
     - misses the second output's level budget
     - A fine tap of the second output's string, TRIM1V0[2:0], set by the measurement script
       after the R3 code (bench/trim.tcl, one search for both codes). The 30 mismatch samples needed 0.35 % sd of
       correction, more than the plan's 0.125 % steps could reach (worst 0.418 %), so the
       step is about 0.23 % (design notes, Fine trim range short of the mismatch).
     - rows vref1v0_level and vref1v0_level_mismatch in CI: 0.1018, 0.1149 and 0.0944 % at
       tt, ss_cold and ff_hot, worst of 30 samples 0.129 %; ``make mc-trim`` on 300 samples
       (2026-12-27): worst 0.3331 %, every sample finished.
   * - DR-12
     - The second output's wide PMOS holds 1.32 V at VSG = 0 in power-down and a short one
       leaks 100 to 250 nA at ff, 85 C.
     - risk to supply_current_pd
     - The output PMOS is 1 um long. supply_current_pd is judged with EN1V0 at 1.
     - the wake's power-down with EN1V0 at 1 at ff_hot in CI: 136.3 nA against 200 nA (108.7 nA
       before the second output); the leaf alone leaks 22 to 25 nA at ff_hot, 1.32 V (development
       deck on the schematic).
   * - DR-14
     - EN1V0 rising after READY would start VREF1V0 from VSS while READY stays 1.
     - breaks READY's meaning
     - The sequencer latches EN1V0 only while PD is 1, so a change takes effect at the next
       wake.
     - the sequencer's bench in CI: 72 checks and no failure, among them EN1V0 toggled while
       running and during power-down, and no unknown output after reset in 16 cases; a copy
       without the latch failed 5 of the 58 checks of the bench at the time. The wake with
       EN1V0 at 1 in CI: VREF1V0 within 0.0036, 0.1286 and 0.0001 % of its running value at READY at tt,
       ss_cold and ff_hot.
   * - SR-1
     - The wake rows take VREF's final value from the end of their own short run, so a slow
       tail at ss_cold passes.
     - risk, wake rows pass on a slow tail
     - The wake bench compares VREF with the operating point of crabgap_analog at the same
       corner, supply, code and mode of EN1V0, and prints no settle figure when VREF or the
       core is still outside its band at the end of a wake.
     - wake bench, every corner in CI; the project's own row wake_end_error in
       signoff/crabgap.toml holds the end of each wake to 0.5% of the running value.
   * - SR-2
     - ALIVE is undefined in power-down, so after a short PD pulse the kick is lost and the
       second wake is slow. Each bench wakes the macro once.
     - breaks wake_settle on a second wake
     - ALIVE is the AND of EN and the detector, and the detector node is cleared while EN
       is low. The wake bench wakes twice with a 1 us power-down between and reports the
       worse wake.
     - wake bench, every corner in CI; the project's own rows second_wake_settle and
       alive_low_in_pd in signoff/crabgap.toml; the seq bench in CI (pd_alive_low and the
       second_wake checks of bench/seq_tb.sv).
   * - SR-3
     - After a late start, READY follows ALIVE by two clocks while the CTAT loop and buffer
       are still settling.
     - breaks ready_valid after a late start
     - After PRE the count holds at 12 while the synchronised ALIVE is 0, and at 12 again
       when ALIVE drops, so READY always comes a full settling time after ALIVE. The clock
       is gated only once READY is 1.
     - the seq bench in CI (bench/seq_tb.sv around the model): late_alive_ready_count,
       late_alive_settle_time, alive_drop_ready_count, alive_glitch_ready_count and the
       ready_after_settled_alive monitor; also the late-ALIVE case of the transistor check
       deck bench/seq_check.sp, outside CI.
   * - RV-1
     - CI ran the 15-minute typical wake twice, once in ``make`` and again in ``make test``,
       and took 47.5 min on a clean clone. The fault ota1_enable_swapped reran the wake rows.
     - misses the CI time aim
     - .ci/run builds with ``make build``, which simulates nothing; ``make`` stays the
       typical wake. The fault now fails line_regulation, whose bench prints no figure
       while the core is dead.
     - fault check of ``signoff run``. .ci/run on a clean clone of commit bd368e5
       (2026-12-26) took 39.6 min with the extracted core in every row, 29 min of it the
       three wake runs side by side; the aim of 30 min is still missed (signoff/pending,
       wake_run_time).
   * - RV-2
     - KICK and PRE were decoded from run_sync[0], the first synchroniser flop, whose output
       may still be resolving when the KICK and PRE flops sample it.
     - risk, metastable KICK or PRE
     - kick_next and pre_next decode run_sync[1] and the count itself, as the counter does.
       KICK and PRE move one clock later; READY does not move (3.93 us).
     - wake bench at every corner in CI (ready_time, wake_settle).
   * - RV-3
     - coreloop broke each core loop at an OTA input, which removed the input pair's gate
       from VB and VC. The PTAT break at VB also left the positive path through VA closed.
     - optimistic margins
     - Both loops are measured by double injection at a 0 V probe, which keeps both sides
       loaded, and the PTAT loop is opened at GP. The CTAT margin reads 58.9 deg at tt
       (was 65.6), the PTAT margin 84 deg.
     - coreloop at every corner in CI; bufloop uses the same probe (80.3 deg at tt).
   * - RV-4
     - The peak VREF of a wake stood only in the README's prose, though the users of VREF
       see it before READY.
     - missing figure
     - The README's results table gives peak_vref_mv per corner (665.6 mV at ff_hot, where
       PRE aims at VDDA/2 = 660 mV).
     - wake bench at every corner in CI.
   * - RV-5
     - The buffer stayed enabled during PRE and its output sink beat the precharge divider at
       ss_cold (VREF 0.10 to 0.49 V through PRE), while at ff_hot the divider won.
     - README wrong at some corners, risk to wake_settle
     - PRE holds the output stage off (stage1 at VDDA, sink cut) so that the divider alone
       sets VREF. The Miller capacitor is held at a replica of the running gate voltage
       during PRE, so the release gives no kick (see the design notes).
     - wake bench prints pre_error_pct, held to 5% by the project's row precharge_level at
       every corner in CI (2.3% at ss_cold, signoff sim of 2026-12-25).
   * - RV-6
     - In the 30-sample tc run at tt, sample 22 found its operating point only through the
       transient fallback.
     - weak node, risk to any DC bench
     - The buffer's precharge string floated on leakage while PRE was low. A minimum NMOS
       now holds it at VSS.
     - tc at tt, 30 samples: every sample converges by gmin stepping (signoff sim of
       2026-12-25). With the extracted core (CI run on a clean clone of commit bf43961,
       tc logs read before the run was stopped), all 30 samples also converge by gmin
       stepping; sample 22 gives 25.7 ppm/C and the worst is 89.1 ppm/C (sample 27). The
       extraction draws its mismatch differently, so its sample 22 is not the same draw.
   * - RV-7
     - 300 mismatch samples at tt gave a box TC standard deviation of 19.9 ppm/C on the
       schematic (worst 122.05 ppm/C, over tc_box_mismatch's 120) and 19.0 ppm/C on the
       drawn core, with CI's 30 samples passing at 88.7 ppm/C.
     - little margin on tc_box_mismatch
     - Runs with the npn mismatch off and with a larger OTA pair showed the npn area factor
       to give about 30 of the 31.6 ppm/C of slope spread. Q1 and Q2 now have 16 and 128
       instances, still 8:1, with R2 at 94 units and R3's body at 50 (design notes,
       Mismatch spread of the box TC set by the npn array).
     - ``make mc`` on every leaf drawn (box TC at tt, 300 samples, 2026-12-26 11:23 UTC):
       standard deviation 13.39 ppm/C, mean 18.75, worst 58.83 ppm/C (sample 31), every
       sample with a figure and none over 120 ppm/C. The 300-sample trim run of commit
       10b723e (14:22 UTC) gave 298 figures, worst 0.2304 %, and two samples stopped while
       the core started; the runs of the merged search and of the search from operating
       points on 300 samples (2026-12-27) finished every sample, worst 0.2332 %.
   * - RV-8
     - No fault of CI moved a figure of the model.
     - a required fault missing from CI
     - The project row model_tc_box holds the real-number model's box TC to 80 ppm/C at
       every corner. The fault r1_units_miscounted gives R1 14 units in the netlist and
       the layout alike, so the drawn core still matches.
     - faults check of signoff/crabgap.toml: the model's box TC goes to 219.5, 202.9 and
       230.2 ppm/C at tt, ss_cold and ff_hot (signoff sim on a patched copy, 2026-12-26
       10:04 UTC).
   * - RV-9
     - The committed wake bench stopped on "timestep too small" at code 31 at ss_cold.
     - a legal input that the bench cannot run
     - The wake bench runs with vntol 1e-7 and KLU.
     - ``make dr8`` at codes 0 and 31, ss_cold and ff_hot (2026-12-26 10:52 UTC): every
       run finished and met every wake row, VREF settled at 3.20 and 3.19 us at ss_cold
       and 2.04 us at ff_hot (design notes, Trim codes 0 and 31 at ss_cold and ff_hot).
   * - RV-10
     - The CTAT loop had 49.9 deg at ff_hot before OTA2 was drawn, and at ss_cold VC
       overshot its final value by about 40 mV as PRE ended.
     - thin stability margin
     - GC's compensation capacitor is 56 um square in place of 40 um. With every leaf
       drawn the CTAT loop has 66.9 to 67.7 deg. At ss_cold VC overshoots by 14.3 mV in
       place of 43.6 mV and T16 no longer overshoots, but the core approaches its value
       more slowly, so VREF settles at 3.24 us in place of 2.28 us, inside 5 us (design
       notes, CTAT loop margin raised by a larger compensation capacitor).
     - coreloop at every corner in CI; crabgap_ota.toml's row on the drawn OTA.
   * - RV-11
     - ``make pex`` read flat.ext from signoff's internal run folder, and dropped 80 fF
       that ran from resistor bodies to their own terminals.
     - a build that reads a tool's internals
     - layout/flat_ext.tcl writes the flat extraction in build/layout, and layout/pex.tcl
       puts half of each such share across its resistor.
     - ``make pex`` in the build; tests/pex.test (10 cases).
   * - RV-12
     - DR-4 and DR-5 named faults that CI does not run.
     - the table claimed runs that do not exist
     - Each now names the fault that CI runs.
     - this table.
   * - RV-13
     - CI did not end within 120 minutes on two cores: the wake with EN1V0 at 0, wake1v0 and
       iq were three transients of the whole macro at each corner, 22 to 55 CPU-minutes each.
     - CI cannot land on two cores
     - One wake transient at each corner for both outputs and the currents, judged against
       operating points of crabgap_analog in place of a second copy; the clock gated in
       power-down; one search for both trim codes; the start-up leaf's deck without the
       sequencer (design notes, CI on two cores).
     - the profile of ``.ci/run`` on a clean clone of c8ecb63 pinned to two cores of an
       otherwise idle machine (design notes, Profile of CI on an idle machine): 266 passed,
       0 failed in 26.3 min and 50.1 CPU-minutes, within the budget's 65 minutes and 120
       CPU-minutes. The trim search runs from operating points (design notes, Trim search
       from operating points). The run of a2c5b26, 86.2 min and 168.2 CPU-minutes, was
       made while other jobs filled the machine.
   * - RV-14
     - VREF's wake rows ran with EN1V0 at 0 only.
     - a mode never judged
     - The wake bench wakes the macro once with EN1V0 at 1 and once at 0, and VREF's wake
       rows are the worse of the two, each against the running value in its own mode.
     - wake at every corner in CI. At ss_cold the wake with both outputs is the worse
       (wake_settle 3.50 us against 1.96 us).
   * - RV-15
     - The second buffer's cascode gates were switched to VTAP, and at ff_hot the off NMOS
       leaked from it: VREF's box TC went from 8.65 to 11.69 ppm/C with the second output
       off.
     - a load on VTAP
     - The cascodes take CASG from a copy of IB into 21 rhigh units, and xmpu4 holds the off
       pair's tail at VDDA, whose gate otherwise drew 0.54 nA from VTAP at ff_hot.
     - tc at ff_hot in CI (EN1V0 at 0): 9.09 ppm/C on the drawn leaves of 8602aff, and 9.11
       with the second buffer cut from VTAP and IB_BUF (design notes, Cascode bias of the
       second buffer). The asked 8.65 within 0.3 and PSRR at ss_cold of 42.07 dB (41.97
       dB, 0.15 dB of it through the off input gate) stay in signoff/pending.
   * - RV-16
     - VREF1V0 rose to 1.16 V, fell to 0.78 V and rang at 2.5 MHz in the wake at tt, with
       73 deg of small-signal margin.
     - the second output rings
     - CASG no longer follows VIN, so an input step no longer reaches VOUT through the
       cascodes and Cc, and sinks xmx1/xmx2 keep each cascode on when Cc's current comes
       into it on a fast rise.
     - step bench at every corner in CI, project row vref1v0_step_overshoot (at most 5 %):
       3.60, 3.66 and 1.91 % on the drawn leaves of 8602aff, against 39.6, 43.4 and 36.8 %
       before. VREF1V0's wake peak (1151 mV at tt) now follows VTAP's own overshoot.
   * - RV-17
     - With the chip's clock running, every flop toggled through power-down: VDDD drew 2.95
       uA at tt and 4.56 uA at ff_hot.
     - power-down is not down
     - The clock gate also closes while PD is 1. PD's rising edge resets the flops.
     - project row sequencer_pd_current (at most 1.5 uA at ff_hot): 0.771 uA at ff_hot, 0.150 uA at tt; the sequencer's
       bench checks that the gated clock does not toggle in power-down and that the first
       edge after PD falls reaches the synchronisers (72 checks, no failure).
   * - RV-18
     - The final commit had no complete CI run, and the README's tables came from two
       commits.
     - figures from no complete run
     - One results table from one complete clean-clone run.
     - the README and the datasheet: the two-core run of c8ecb63 above, with the eight-core
       run of the same commit (11.8 min).
   * - RV-19
     - At ss_cold GC sat 0.16 V above its running value when KICK ended, the CTAT leg was
       still off, OTA2 slewed GC into its capacitor, and VREF fell from its precharge of 558
       mV to 404 mV after PRE; the wake took 3.42 us.
     - the wake has slowed
     - The GC preset's PTAT mirror is 0.5 um long, and its trickle share is a slew assist
       that ends when ALIVE rises, so the PTAT copy alone sets the replica.
     - wake at every corner in CI, which prints GC at KICK's end and VREF's dip after PRE,
       with the project row wake_dip (at most 3 %). On the drawn leaves of 8602aff GC lands
       -43, +61 and -6 mV from its running value, VREF falls at most 1.3 % below the level
       PRE leaves at tt and ss_cold, and wake_settle is 2.30, 2.61 and 2.02 us. wake_dip
       stays missed at ss_cold (9.46 %), where PRE's VDDA/2 is itself 8 % under the running
       VREF, and 2.61 us is over the 2.5 us aimed at (signoff/pending).
   * - RV-20
     - ss MOS, bcs passives, 1.14 V, 0 C: the second buffer's cascode bias falls and its
       input pair leaves saturation.
     - fails VREF1V0's PSRR and phase margin
     - None. VREF1V0 has no specification limit.
     - signoff/pending, in no CI run.
   * - DR-15
     - The locked rows read the supply currents from iq, which the merged wake removes.
     - breaks supply_current_on and supply_current_pd
     - The lock reads wake.on_ua and wake.pd_na; the project rows that read wake1v0 read the
       wake bench.
     - the lock comparison of signoff run; supply_current_on 35.00 uA at tt, supply_current_pd
       136.3 nA at ff_hot.
   * - DR-16
     - Priced at the plan's per-run lines, crabgap and the leaves came to 131.5 CPU-minutes.
     - breaks the CI budget
     - The budget is runs times measured cost, samples, fault reruns and flows included.
     - the profile's table in the design notes (Profile of CI on an idle machine): 50.1
       CPU-minutes for crabgap and the leaves on c8ecb63, of which the wake takes 21.7, tc
       5.2 and the trim search 3.3.
   * - DR-17
     - Removing the running copy, the gated power-down and shorter wakes leave the merged
       wake at 20 to 23 CPU-minutes a corner, not 12.
     - the wake's line cannot be met
     - The merged wake timed at each corner; a larger step limit and trtol tried.
     - on two cores of an idle machine (the profile of c8ecb63) the merged wake took 7.0,
       7.0 and 7.7 CPU-minutes at tt, ss_cold and ff_hot, within the line's 12; the 1135 to
       1162 s of the profile of a2c5b26 were read on a loaded machine. A 50 ns step limit
       gained 7 % and moved figures, and a 10 ns limit and trtol 30 stopped on "timestep too
       small", so neither is used (design notes, Time of the merged wake).
   * - DR-19
     - A 100 mV up step from 0.600 V asks VREF1V0 for 1.167 V, above VDDA at ss_cold, so it
       measures clipping.
     - the step figure measures clipping
     - The step bench steps 10 mV up and back, then 100 mV down from the running point and
       back.
     - bench/step.sp at every corner in CI; every edge's overshoot and settling in the
       datasheet (Step response).
