* crabgap: the macro, analog part and wake-up sequencer
* The sequencer's netlist is generated (make writes build/crabgap_seq.spice); decks include it.
.subckt crabgap VDDA VDDD VSS PD CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF READY
XSEQ CLK PD ALIVE EN KICK PRE READY VDDD VSS crabgap_seq
XANALOG VDDA VSS EN KICK PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE crabgap_analog
CW_ALIVE ALIVE VSS 10f  ; estimate, ALIVE across to the sequencer
.ends crabgap
