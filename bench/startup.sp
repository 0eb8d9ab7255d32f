Crabgap startup: supply ramp from 0 V with PD high, PD falls, no clock, VREF 20 us later
.include bench/startup.inc
