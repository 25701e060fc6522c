.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* CLOCK BUFFER
xclk_inv_n clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small load on the clock net
xclk_inv_p clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_buf_n strobe clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the tail and four reset gates
xclk_buf_p strobe clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER
* A static stage takes the offset and keeps the StrongARM's kickback off the BB amp output: its input
* devices stay in saturation, so their gates see no large swing at the strobe.
xpre_bias_res VDD pre_bias VSS sky130_fd_pr__res_high_po w=0.69 l=88  $ 42 kohm, about 25 uA
xpre_bias pre_bias pre_bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VGS near 0.8 V at 25 uA
xpre_tail pre_common pre_bias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the reference
xpre_in_p pre_n INP pre_common VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 96 um2 for 0.79 mV VT sigma of the pair; low VT leaves the tail room at VDD/2
xpre_in_n pre_p INN pre_common VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 96 um2 for 0.79 mV VT sigma of the pair; low VT leaves the tail room at VDD/2
xpre_load_p VDD pre_p VSS sky130_fd_pr__res_high_po w=1.41 l=63.8  $ 15 kohm, gain near 7 with 0.35 V drop
xpre_load_n VDD pre_n VSS sky130_fd_pr__res_high_po w=1.41 l=63.8  $ 15 kohm, gain near 7 with 0.35 V drop

* STRONGARM
* pre_p follows INP
xtail common strobe VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ integrates in well under 1 ns
xin_p integ_p pre_p common VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8 um2, its offset divided by the preamplifier gain
xin_n integ_n pre_n common VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlatch_n_p latch_n latch_p integ_p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2, its offset divided by both gains
xlatch_n_n latch_p latch_n integ_n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_p_p latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low VT starts regeneration before the losing node falls far
xlatch_p_n latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RESET
xreset_latch_p latch_p strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores VDD well within the 20 ns low phase
xreset_latch_n latch_n strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_integ_p integ_p strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_integ_n integ_n strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Two inverters isolate each StrongARM node from the SR latch, whose input load depends on its state
* and would otherwise favour the previous decision.
xbuf_n_in1 latch_n_b latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ threshold near 0.7 V, below the dip of the losing node
xbuf_p_in1 latch_n_b latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_n_in2 set_b latch_n_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p_in2 set_b latch_n_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n_ip1 latch_p_b latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_p_ip1 latch_p_b latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_n_ip2 reset_b latch_p_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p_ip2 reset_b latch_p_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* set_b falls when INP is above INN and sets OUTP.
xnand_p_up1 OUTP set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum gates, 5 fF load
xnand_p_up2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p_dn1 OUTP OUTN nand_p_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p_dn2 nand_p_mid set_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_up1 OUTN reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_up2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_dn1 OUTN OUTP nand_n_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_dn2 nand_n_mid reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
