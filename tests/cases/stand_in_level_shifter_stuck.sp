* level shifter stand-in whose output never leaves ground

.subckt level_shifter vdd vddio vss in out
rout out vss 1k

* 330 kohm across 3.3 V, 10 uA in both states
rload vddio vss 330k

.ends
