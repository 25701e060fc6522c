* The cells of bench channel
* mixer_core, extracted by Magic
.subckt mixer_core RF SW LOP LON OUTP OUTN VDD VSS
.ends
* dac_array, extracted by Magic
.subckt dac_array OUTP OUTN
.ends
* bias
.subckt bias IBIAS
.ends
