.subckt ladder vdda vssa pd fast vhi vmid vlo

* power-down switch and foot
xpd top pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=1.12 as=2.28 pd=8.56 ps=17.14 $ 0.9 kOhm at ss_cold. l=0.25 because l=0.15 leaks 57 nA/um at ff_hot
xfoot foot vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.3135 as=0.3135 pd=2.77 ps=2.77 $ always on, mirrors the switch resistance so vmid stays within 1 mV of vdda/2

* string
* 36 equal bars of 6.25 kOhm (19 squares with the head) in 17 + 1 + 1 + 17, 690 squares and 225 kOhm in all.
* Equal bars hold the taps at 17/36, 1/2 and 19/36 of the supply whatever the head and body corners do.
xr1 top upper1 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr2 upper1 upper2 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr3 upper2 upper3 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr4 upper3 upper4 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr5 upper4 upper5 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr6 upper5 upper6 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr7 upper6 upper7 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr8 upper7 upper8 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr9 upper8 upper9 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr10 upper9 upper10 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr11 upper10 upper11 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr12 upper11 upper12 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr13 upper12 upper13 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr14 upper13 upper14 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr15 upper14 upper15 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr16 upper15 upper16 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr17 upper16 vhi vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr18 vhi vmid vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr19 vmid vlo vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr20 vlo lower16 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr21 lower16 lower15 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr22 lower15 lower14 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr23 lower14 lower13 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr24 lower13 lower12 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr25 lower12 lower11 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr26 lower11 lower10 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr27 lower10 lower9 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr28 lower9 lower8 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr29 lower8 lower7 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr30 lower7 lower6 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr31 lower6 lower5 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr32 lower5 lower4 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr33 lower4 lower3 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr34 lower3 lower2 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr35 lower2 lower1 vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xr36 lower1 foot vssa sky130_fd_pr__res_high_po w=0.69 l=12.15

* wake-up fast path
* Two bars in parallel a half and switches 36 times wider make the string scaled by 1/36, which sets the same vmid at every corner.
* The copy drives vmid only. vhi and vlo follow it through their own bars, so the spacing is always the main string's.
xfastp fasttop fastb vdda vdda sky130_fd_pr__pfet_01v8 w=288 l=0.25 ad=40.32 as=42.64 pd=298.08 ps=314.66
xrfastp0 fasttop vmid vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xrfastp1 fasttop vmid vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xrfastn0 vmid fastfoot vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xrfastn1 vmid fastfoot vssa sky130_fd_pr__res_high_po w=0.69 l=12.15
xfastn fastfoot fastn vssa vssa sky130_fd_pr__nfet_01v8 w=39.6 l=0.15 ad=5.544 as=6.501 pd=42.96 ps=50.14

* fast drivers
* The nMOS gate is taken from fastb so that both switches open within a fraction of a nanosecond.
* While only one of them is open, the other half pulls vmid at about 0.3 mA.
xinvp fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=2.24 as=4.56 pd=16.56 ps=33.14
xinvn fastb fast vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.12 as=2.28 pd=8.56 ps=17.14
xbufp fastn fastb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=0.56 as=1.14 pd=4.56 ps=9.14
xbufn fastn fastb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=1.14 pd=4.56 ps=9.14

* tap decoupling
* 24 um square keeps each tap above 1 pF at the low cap corner
xcvhi vhi vssa sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvmid vmid vssa sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvlo vlo vssa sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends ladder
