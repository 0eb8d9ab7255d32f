# Cases of the trim search's log reading (tests/trim.test)

- op_good.log: the log of bench/trim.tcl's first run at tt (code 16, fine code 4, the KLU solver), on the extracted leaves, 2026-12-27.
- op_code17.log: the second run of the same search (code 17, fine code 4, before the deck named KLU), with ngspice's notes on stderr left out.
- op_missing.log, op_nan.log, op_garbled.log, op_unit.log: op_good.log with ftap_7 taken out, vref as nan, a letter O in tap_5 and a unit after vref1v0.
- op_no_vector.log: op_good.log with ftap_7's line replaced by the error that ngspice prints for a net the netlist lacks.
- op_failed.log: the head of op_good.log, then a failed operating point as typed here from ngspice's messages, not from a run.
- op_empty.log: an empty log.
