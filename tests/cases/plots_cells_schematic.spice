* The cells of bench channel
* bias
.subckt bias IBIAS
.ends
* mixer_core
.subckt mixer_core RF SW LOP LON OUTP OUTN VDD VSS
.ends
