Crabgap buffer: loop gain into 5 pF with the buffer drawn
* The configuration lists only this block, so the other leaves come from here (the core as drawn).
.include build/layout/crabgap_core.pex.spice
.include circuit/crabgap_ota.spice
.include circuit/crabgap_startup.spice
.include circuit/crabgap_trim.spice
.include circuit/crabgap_buf1v0.spice
.include bench/bufloop.inc
