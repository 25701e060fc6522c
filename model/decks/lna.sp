model bench: LNA gain, input noise and compression at 915 MHz, loaded by the mixer
@INCLUDES@

* SUPPLIES
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}
IREF vdd ibias 20u
RREF ibias 0 1Meg

* RF SOURCE AND INPUT NETWORK
* The source resistor is noiseless, so the input noise holds every source but the antenna.
Vrf src 0 dc 0 ac 1 sin(0 1m 915e6)
Rsrc src pin 50 noisy=0
Xboard pin g s board

* BLOCKS
* EN is held high through the logic's 50 ohm.
Ven enraw 0 {vdd}
Ren enraw en 50
Xbias ibias ilna imix ilo ibb idac vdd 0 bias
Xlna g s out en ilna vdd_lna 0 lna

* LO AT REST
vlop lop_src 0 0
vlon lon_src 0 0
rlop lop_src lop_in 50
rlon lon_src lon_in 50
Xlim lop_in lon_in lo_p lo_n ilo vdd 0 lo_limiter

* MIXER AND ITS LOADS
Xmix out lo_p lo_n dacp dacn outp outn imix vdd 0 mixer
XDDAC idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDACP dacp idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDACN dacn idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBBP outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XBBN outn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XDBB ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* INPUT NOISE ESTIMATE
* Density at the source EMF, from .noise at the Gm gate
noise v(xmix.rf) vrf lin 1 915e6 915e6 1
let lna_input_noise_nv = inoise_spectrum*1e9
echo "lna_input_noise_nv = $&lna_input_noise_nv"

* GAIN
save v(src) v(xmix.rf)
ac lin 1 915e6 915e6
let lna_gain_ac_db = db(2*v(xmix.rf)/v(src))
echo "lna_gain_ac_db = $&lna_gain_ac_db"

* COMPRESSION
* One run a level, 40 ns, read over the last 20 RF periods
save v(src) v(xmix.rf)
foreach level @LEVELS@
  alter @vrf[sin] = [ 0 $level 915e6 ]
  tran 20p 40n 0 20p
  wrdata lna_level_$level v(src) v(xmix.rf)
end
.endc
.end
