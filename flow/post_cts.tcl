# After the clock tree: the SDC again, now with the clock on PD
set ::clock_tree_built 1
source $::env(CRABGAP_SDC)
