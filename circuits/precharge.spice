.subckt precharge vdda vssa node ref pre

* transmission gate
* Both bodies are tied to ref, so the gate works without body effect. Near VDD/2 at
* ss_cold the nMOS then conducts well enough to hand the amplifiers' returned channel
* charge back to the tap within 10 ns, and the pMOS conducts at all.
xn node pre ref ref sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.35 conducts better than l=0.15 near VDD/2 at ss_cold
xp node preb ref ref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps near the upper taps, where the nMOS is weakest

* local inverter
xinvp preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 because it sits off while pre is high
xinvn preb pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends precharge
