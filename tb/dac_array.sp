dac_array: differential output current over all 64 codes, step error against the average step

* INCLUDE
.include ../cells/dac_array.sp

* SUPPLIES
* The outputs are held 40 mV below the supply, and their sources read the currents. The unit bias
* comes from a diode of 32 unit fingers at 20 uA, as in offset_dac.
vdd vdd 0 {vdd}
voutp outp 0 {vdd - 0.04}
voutn outn 0 {vdd - 0.04}
iref vdd vb 20u
rref vb 0 1meg
xref vb vb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=32 ad=2.32 as=2.32 pd=20.6 ps=20.6

* STIMULI
* The code is swept as a voltage. The half added before each floor keeps every bit clear of a
* rounding edge.
vcode code 0 0
bbit0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbar0 bb0 0 v = {vdd} - v(b0)
bbar1 bb1 0 v = {vdd} - v(b1)
bbar2 bb2 0 v = {vdd} - v(b2)
bbar3 bb3 0 v = {vdd} - v(b3)
bbar4 bb4 0 v = {vdd} - v(b4)
bbar5 bb5 0 v = {vdd} - v(b5)
* half step on the P side, as after calibration
vh h 0 {vdd}
vhb hb 0 0

* DUT
xdut outp outn b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 h hb vb vdd 0 dac_array

.control
save i(voutp) i(voutn)

* CODE SWEEP
dc vcode 0 63 1
let idiff = i(voutn) - i(voutp)
let steps = idiff[1,63] - idiff[0,62]
let average = (idiff[63] - idiff[0]) / 63

* FIGURES
let step_error_max = vecmax(abs(steps / average - 1))
let full_scale_ua = abs(idiff[63] - idiff[0]) * 1e6
let step_ua = abs(average) * 1e6
echo "step_error_max = $&step_error_max"
echo "full_scale_ua = $&full_scale_ua"
echo "step_ua = $&step_ua"
.endc
.end
