Crabgap start-up: VREF 20 us after PD falls with no clock, start-up block drawn
* The configuration lists only this block, so the other leaves come from here (the core as drawn).
.include build/layout/crabgap_core.pex.spice
.include circuit/crabgap_ota.spice
.include circuit/crabgap_trim.spice
.include circuit/crabgap_buf.spice
.include circuit/crabgap_buf1v0.spice
.include bench/startup.inc
