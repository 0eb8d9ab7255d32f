crabgap_buf loop gain into 5 pF, loop broken at VFB, biased by the running core
.include bench/bufloop.inc
