* The cells of bench lna
* mixer_core, extracted by Magic
.subckt mixer_core RF SW LOP LON OUTP OUTN VDD VSS
.ends
* lna
.subckt lna G S OUT EN IBIAS VDD VSS
.ends
