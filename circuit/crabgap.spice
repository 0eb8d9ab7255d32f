* crabgap: the macro, analog part and wake-up sequencer
* The sequencer's netlist is generated (make writes build/crabgap_seq.spice); decks include it.
.subckt crabgap VDDA VDDD VSS PD CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF READY
+ EN1V0 TRIM1V0_0 TRIM1V0_1 TRIM1V0_2 VREF1V0
XSEQ CLK PD ALIVE EN1V0 EN KICK PRE READY EN1V0_ON VDDD VSS crabgap_seq
XANALOG VDDA VSS EN KICK PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE
+ EN1V0_ON TRIM1V0_0 TRIM1V0_1 TRIM1V0_2 VREF1V0 crabgap_analog
CW_ALIVE ALIVE VSS 10f  ; estimate, ALIVE across to the sequencer
.ends crabgap
