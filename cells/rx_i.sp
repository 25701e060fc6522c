.include bias.sp
.include lna.sp
.include lo_limiter.sp
.include mixer.sp
.include offset_dac.sp
.include bbamp.sp
.include comparator.sp
.include logic_buf.sp

* LOGIC MODELS
* At file level, so that a testbench can give the search logic another build: of two global
* definitions of a model, ngspice takes the first.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"] delay=100p irreversible=1
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.subckt rx_i RFG RFS LO_P LO_N BBOUT_P BBOUT_N CLK CAL_EN RST_N DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IBIAS VDD VSS

* ANALOG PATH
XBIAS IBIAS I_LNA I_MIX I_LO I_BB I_DAC VDD VSS bias
XLNA RFG RFS LNA_OUT LNA_EN I_LNA VDD VSS lna
XLO LO_P LO_N LO_SWP LO_SWN I_LO VDD VSS lo_limiter
XMIX LNA_OUT LO_SWP LO_SWN DAC_P DAC_N MIX_P MIX_N I_MIX VDD VSS mixer
XDAC DAC_P DAC_N C5 C4 C3 C2 C1 C0 HALF I_DAC VDD VSS offset_dac
XBB MIX_P MIX_N BBOUT_P BBOUT_N I_BB VDD VSS bbamp
XCMP BBOUT_P BBOUT_N CMP_CLK CMP_P CMP_N VDD VSS comparator

* LOGIC INPUTS
XBCLK CLK CLK_B VDD VSS logic_buf
XBCAL CAL_EN CAL_EN_B VDD VSS logic_buf
XBRST RST_N RST_N_B VDD VSS logic_buf
ABIN [CLK_B RST_N_B CAL_EN_B CMP_P] [D_CLK D_RST_N D_CAL_EN D_CMP] logic_in

* SEARCH LOGIC
ASAR [D_CLK D_RST_N D_CAL_EN D_CMP] [D_C5 D_C4 D_C3 D_C2 D_C1 D_C0 D_HALF D_LNA_EN D_CMP_CLK_EN D_CMP_CLK D_DONE] sar

* LOGIC OUTPUTS
* The bridges drive transistor inputs only: the DAC switch drivers, the LNA enable inverter,
* the comparator clock buffer and the pin buffers.
ABOUT [D_C5 D_C4 D_C3 D_C2 D_C1 D_C0 D_HALF D_LNA_EN D_CMP_CLK D_DONE] [C5 C4 C3 C2 C1 C0 HALF LNA_EN CMP_CLK DONE_I] logic_out
XBDONE DONE_I DONE VDD VSS logic_buf
XBC5 C5 CODE5 VDD VSS logic_buf
XBC4 C4 CODE4 VDD VSS logic_buf
XBC3 C3 CODE3 VDD VSS logic_buf
XBC2 C2 CODE2 VDD VSS logic_buf
XBC1 C1 CODE1 VDD VSS logic_buf
XBC0 C0 CODE0 VDD VSS logic_buf

* WIRE LOADS
* Estimates for the nets between blocks, about 0.1 fF/um of route, until the channel is drawn.
CW_LNA LNA_OUT VSS 30f
CW_LOP LO_SWP VSS 25f
CW_LON LO_SWN VSS 25f
CW_DACP DAC_P VSS 20f
CW_DACN DAC_N VSS 20f
CW_MIXP MIX_P VSS 10f
CW_MIXN MIX_N VSS 10f
CW_BBP BBOUT_P VSS 15f
CW_BBN BBOUT_N VSS 15f
CW_CMPP CMP_P VSS 5f
CW_CMPN CMP_N VSS 5f
CW_CLK CMP_CLK VSS 10f
CW_EN LNA_EN VSS 20f
CW_HALF HALF VSS 10f
CW_C5 C5 VSS 10f
CW_C4 C4 VSS 10f
CW_C3 C3 VSS 10f
CW_C2 C2 VSS 10f
CW_C1 C1 VSS 10f
CW_C0 C0 VSS 10f
.ends
