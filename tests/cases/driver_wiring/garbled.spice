* garbled
.subckt pa_switch A
C0 d1 VSS lots
.ends
