.include precharge.spice
.include strongarm.spice
.include sr_latch.spice

.subckt slice_core vdda vssa pad clk pd preset vhi vmid vlo up_b dn_b hit_up hit_dn

* header
* Long channels keep the off current near 30 pA at ff_hot. The rail decap carries the
* amplifiers' decision current, so the header only refills it between clock edges.
xhead0 vsw pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 x 8/0.5: under 40 mV of droop
xhead1 vsw pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhead2 vsw pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhead3 vsw pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecap0 vssa vsw vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 x 50 um2: about 0.9 pF
xdecap1 vssa vsw vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* precharge
* The pad carries two gates and each replica one, on twice and once the replica's
* capacitance, so the charge that the gates inject and the amplifiers draw is the
* same per farad on both inputs of each amplifier.
xpre_pad0 vsw vssa pad vmid pre precharge
xpre_pad1 vsw vssa pad vmid pre precharge
xpre_hi vsw vssa ref_hi vhi pre precharge
xpre_lo vsw vssa ref_lo vlo pre precharge

* replicas
* ref_hi and ref_lo carry met4 plates under a grounded met5 lid, drawn to half the pad node
* (plate, gates, kick-cancelling dummies and the 100 mV bench's coupling capacitor). They
* are interconnect with no device, so only the extracted core carries them.

* amplifiers
* The pad couples about 1 fF to each amplifier's reference-side drain (up's dn, dn's dp)
* through a met2 plate between pad plates. Without it the UP offset moved from -1.2 to +7.6 mV
* over the corners. Like the replicas it is interconnect with no device, so only the extracted
* core carries it.
xamp_up vsw vssa clk pad ref_hi up_p up_n strongarm
xamp_dn vsw vssa clk ref_lo pad dn_p dn_n strongarm

* decisions held
xhold_up vsw vssa up_p up_n hit_up sr_latch
xhold_dn vsw vssa dn_p dn_n hit_dn sr_latch

* tree drivers
* Both outputs of each amplifier drive the same two-stage buffer, so the latch inside the
* amplifier sees equal loads whatever the tree wire adds behind the second stage.
xbup1 up_pb up_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbup2 up_pb up_p vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbup3 up_b up_pb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2: 50 fF of tree wire in 0.3 ns
xbup4 up_b up_pb vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbun1 up_nb up_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbun2 up_nb up_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbun3 up_nd up_nb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbun4 up_nd up_nb vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdp1 dn_pb dn_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdp2 dn_pb dn_p vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbdp3 dn_b dn_pb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdp4 dn_b dn_pb vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdn1 dn_nb dn_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdn2 dn_nb dn_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbdn3 dn_nd dn_nb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdn4 dn_nd dn_nb vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self-setting gate
* pre = preset | (done_up & done_dn), built as two NORs and an OAI21. The NORs rise
* through long-channel pMOS into a gate capacitor, so pre falls about 10 ns after the
* amplifiers reset. The gate charge that returns at the falling edge then flows back
* to the taps while pad and replicas are still tied, and not onto a floating pad.
xnu1 nu_m up_p vsw vsw sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/3 twice: about 200 kOhm
xnu2 wait_up up_n nu_m vsw sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu3 wait_up up_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu4 wait_up up_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu5 vssa wait_up vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2: about 18 fF
xnd1 nd_m dn_p vsw vsw sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2 wait_dn dn_n nd_m vsw sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd3 wait_dn dn_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd4 wait_dn dn_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd5 vssa wait_dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1 preset_b preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 preset_b preset vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum devices: the slow wait inputs would otherwise draw a large crowbar current
xoa1 pre preset_b vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoa2 oa_m wait_up vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoa3 pre wait_dn oa_m vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoa4 pre wait_up oa_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoa5 pre wait_dn oa_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoa6 oa_n preset_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends slice_core
