tracking DAC reference: unit current against the poly, and its loop's phase margin
.include ../cells/offset_dac.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 20u
rref ibias 0 1meg

* DAC AT THE RESET CODE
* The outputs are held 100 mV under the supply, where the mixer's loads put them.
voutp outp 0 {vdd - 0.1}
voutn outn 0 {vdd - 0.1}
vc5 c5 0 {vdd}
vc0 c0 0 0
vhalf half 0 0
xdac outp outn c5 c0 c0 c0 c0 c0 half ibias vdd 0 offset_dac

* LOOP PROBE
* A series source and a shunt current source across the reference's probe resistor; the source
* shorts it, so the operating point is unchanged.
vprobe xdac.xtrack.pass_gate xdac.xtrack.amp_out dc 0 ac 0
iprobe 0 xdac.xtrack.pass_gate dc 0 ac 0

.control
op
let unit_ua = @m.xdac.xref.msky130_fd_pr__nfet_01v8[id]/32*1e6
let node_v = v(xdac.xtrack.node_x)
let reference_v = v(xdac.xtrack.vref)
print unit_ua node_v reference_v

* LOOP GAIN
* Middlebrook's method: the voltage and current loop gains combined into the loop gain.
alter @vprobe[acmag]=1
ac dec 40 1k 10g
let loop_v = -v(xdac.xtrack.amp_out)/v(xdac.xtrack.pass_gate)
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
let loop_i = i(vprobe)/(1 - i(vprobe))
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac reference_ugf_hz when loop_db=0 fall=1
meas ac reference_phase find loop_phase when loop_db=0 fall=1
meas ac reference_dc_db find loop_db at=1k
let reference_pm_deg = 180 + reference_phase
print reference_pm_deg
.endc
.end
