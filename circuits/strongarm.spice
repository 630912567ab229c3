.subckt strongarm vdda vssa clk inp inn outp outn

* tail
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short: keeps the pair's source near ground at ss_cold

* input pair
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.5: offset sigma near 3.5 mV
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* kick cancellation
* When clk rises the tail falls and the pair's channels form, pulling charge from both inputs:
* about 84 mV on the pad at ss_cold, which leaves the DN pair near its threshold. Each input
* carries a dummy whose channel, on at rest, vanishes as clk rises and hands that charge back,
* so the lift follows the pair's channel charge over the corners. At half the pair's width
* it takes the pad's kick at ss_cold from 84 to 37 mV and keeps the clock's load small.
* Drawn beside the precharge gates.
xdump clk inp clk vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5: the pair's length, half its width
xdumn clk inn clk vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
xlnp lp ln dp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um2: latch mismatch adds to the offset
xlnn ln lp dn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp ln vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln lp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
xrlp lp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while deciding, so small
xrln ln clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail is reset high as well. Left to float it creeps up to a threshold below the
* inputs for tens of nanoseconds, and the channel charge that it hands back to the
* inputs arrives after the pad has been released.
xrtail tail clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
xopp outp lp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slice buffers and the latch
xopn outp lp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonp outn ln vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xonn outn ln vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends strongarm
