Crabgap OTA: core loop phase margins with the OTA drawn
* The configuration lists only this block, so the other leaves come from here (the core as drawn).
.include build/layout/crabgap_core.pex.spice
.include circuit/crabgap_startup.spice
.include circuit/crabgap_trim.spice
.include circuit/crabgap_buf.spice
.include circuit/crabgap_buf1v0.spice
.include bench/coreloop.inc
