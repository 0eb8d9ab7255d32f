Crabgap second output's buffer: loop gain into 5 pF, loop broken at its VFB, biased by the running core
.include bench/bufloop1v0.inc
