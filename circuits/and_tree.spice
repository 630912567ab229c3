.subckt and_tree vdda vssa clk pd up_b0 up_b1 up_b2 up_b3 dn_b0 dn_b1 dn_b2 dn_b3 clk_s up dn

* headers, off while pd is high
* The last two clock stages have their own rail, so the clk_s edge current stays off the latch rail.
xhc0 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=2.9925 pd=10.78 ps=21.57 $ 8 x 10.5/0.5, four fingers at each end of the vclk rail: 56 pA in all off at ff_hot
xhc1 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=1.47 pd=10.78 ps=10.78
xhc2 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=1.47 pd=10.78 ps=10.78
xhc3 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=2.9925 pd=10.78 ps=21.57
xhc4 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=2.9925 pd=10.78 ps=21.57
xhc5 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=1.47 pd=10.78 ps=10.78
xhc6 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=1.47 pd=10.78 ps=10.78
xhc7 vclk pd vdda vdda sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 ad=1.47 as=2.9925 pd=10.78 ps=21.57
xhl0 vtree pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 4 x 4/0.5
xhl1 vtree pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xhl2 vtree pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xhl3 vtree pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57

* rail decoupling
* Without it vtree sagged by up to 16% on a clock edge, and up and dn sagged with it.
xdt0 vssa vtree vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 x 10/4: 1 pF
xdt1 vssa vtree vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdt2 vssa vtree vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdt3 vssa vtree vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc0 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 x 10/4: 2 pF, for the amplifiers' kick-cancelling dummies too
xdc1 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc2 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc3 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc4 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc5 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc6 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc7 vssa vclk vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clock driver
xc1n clk_n clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ about 300 fF on clk_s with its wire and drains
xc1p clk_n clk vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xc2n clk_p clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xc2pa clk_p clk_n vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.57 pd=2.28 ps=4.57 $ 2 x 2
xc2pb clk_p clk_n vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.57 pd=2.28 ps=4.57
xc3na clk_d clk_p vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57 $ 2 x 1.5
xc3nb clk_d clk_p vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57
xc3pa clk_d clk_p vclk vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 as=0.855 pd=3.28 ps=6.57 $ 2 x 3
xc3pb clk_d clk_p vclk vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 as=0.855 pd=3.28 ps=6.57
xc4n0a clk_s clk_d vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57 $ 2 x 2.5
xc4n0b clk_s clk_d vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xc4n1a clk_s clk_d vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xc4n1b clk_s clk_d vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xc4p0a clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57 $ 4 x 2.5, one row on each side of the axis
xc4p0b clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xc4p0c clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xc4p0d clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xc4p1a clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xc4p1b clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xc4p1c clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xc4p1d clk_s clk_d vclk vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57

* merge clock
* Two more stages after clk_s hold the precharge back until the output latches have closed.
xm1n clk_mn clk_s vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
xm1p clk_mn clk_s vtree vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xm2n clk_m clk_mn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xm2p clk_m clk_mn vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57

* up merge
* Precharge and keeper hang on vdda, not vtree, so the dynamic node stays high through power-down
* and a wake-up in the high clock phase starts from a precharged node.
xup_pre up_dyn clk_m vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_in0 up_dyn up_b0 up_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_in1 up_dyn up_b1 up_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_in2 up_dyn up_b2 up_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_in3 up_dyn up_b3 up_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_foot up_foot clk_m vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xup_keep up_dyn up_eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ loses to one 1/0.15 input at ss, holds the node for 50 ns at ff_hot
xup_evn up_eval up_dyn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xup_evp up_eval up_dyn vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57

* dn merge
xdn_pre dn_dyn clk_m vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_in0 dn_dyn dn_b0 dn_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_in1 dn_dyn dn_b1 dn_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_in2 dn_dyn dn_b2 dn_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_in3 dn_dyn dn_b3 dn_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_foot dn_foot clk_m vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xdn_keep dn_dyn dn_eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xdn_evn dn_eval dn_dyn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdn_evp dn_eval dn_dyn vtree vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57

* up latch
* The latch runs from the first two driver stages and the merge from clk_s, so the latch
* is shut before the precharge edge reaches up_eval.
xul_dp up_a up_eval vtree vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xul_cp up_x clk_n up_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xul_cn up_x clk_p up_c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xul_dn up_c up_eval vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xul_fp up_e up vtree vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xul_gp up_x clk_p up_e vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xul_gn up_x clk_n up_f vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xul_fn up_f up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* up_x is tied to vtree by about 34 fF, so it rises with the rail at wake-up and the latch comes
* up holding up low. Below the pMOS threshold nothing else can lift it, and without the capacitor
* the latch woke up holding either value.
xul_wake up_x vtree sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xul_on up up_x vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ 1.5/3: 20 fF of bridge and wire
xul_op up up_x vtree vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57

* dn latch
xdl_dp dn_a dn_eval vtree vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdl_cp dn_x clk_n dn_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdl_cn dn_x clk_p dn_c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdl_dn dn_c dn_eval vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xdl_fp dn_e dn vtree vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xdl_gp dn_x clk_p dn_e vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xdl_gn dn_x clk_n dn_f vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xdl_fn dn_f dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xdl_wake dn_x vtree sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdl_on dn dn_x vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xdl_op dn dn_x vtree vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57

* power-down clamps
xclamp_up up pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xclamp_dn dn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
* clk_s is clamped too, because the driver floats once vclk collapses.
xclamp_clka clk_s pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ one half on each side of the axis
xclamp_clkb clk_s pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
* Both switched rails are grounded as well. Left floating they decay over milliseconds, and the
* displacement current through their well junctions reads as leakage.
xclamp_vclka vclk pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57 $ one half at each end of the rail: empties the 2 pF decoupling in about 4 ns at ss_cold, scaled from 2 ns for 1 pF
xclamp_vclkb vclk pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xclamp_vtreea vtree pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ one half at each end of the rail
xclamp_vtreeb vtree pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57

.ends
