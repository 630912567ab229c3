.subckt precharge vdda vssa node ref pre

* transmission gate
xn node pre ref ref sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the gate alone at ss_cold, where l=0.35 conducts 1.7 times better than l=0.15 near vdda/2
xp node preb ref ref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off near vdda/2 at ss_cold, helps at tt and ff_hot and offsets part of the nMOS charge

* local inverter
xinvp preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.25 because it sits off while pre is high
xinvn preb pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire
cwpreb preb vssa 1f

.ends precharge
