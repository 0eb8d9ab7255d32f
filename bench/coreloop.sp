Crabgap core loops: phase margins of the PTAT and CTAT loops
.include bench/coreloop.inc
