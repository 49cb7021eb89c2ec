* StrongARM comparator

.subckt strongarm_latch vdd vss clk inp inn outp outn

* switch the tail on while clk is low
* Two fingers of w=2 on one tail drain; as, ad, ps and pd follow the drawn columns.
xm0a tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.78 ad=0.39 ps=4.78 pd=2.39   ; 4 um in all keeps the tail within 10 mV of vdd at full current
xm0b tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.78 ad=0.39 ps=4.78 pd=2.39

* sense the input
* The pair is LVT because pfet_01v8 has a threshold near 1 V at ss and -40 C, which leaves
* no overdrive at a 0.57 V common mode and 1.62 V.
* Each side is four fingers of w=4 in the drawn order A A B B B B A A, two fingers to a drain.
xm1a x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=1.16 ad=0.58 ps=8.58 pd=4.29   ; 16 um by 0.7 a side, 4.3 mV sigma with wiring against 5.7 mV at 12 um; its larger kick is common mode on the matched sum and reference
xm1b x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm2a x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm2b x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm2c x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm2d x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm1c x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=0.58 ad=0.58 ps=4.29 pd=4.29
xm1d x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 as=1.16 ad=0.58 ps=8.58 pd=4.29

* regenerate
* Each cross-coupled PMOS is two fingers of w=2 on one output drain, with x1 or x2 outside.
xm3a outn outp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 as=0.58 ad=0.29 ps=4.58 pd=2.29   ; 4 um by 0.7 in all, large so that its mismatch adds little once output wiring raises its share; LVT because its source starts near 1 V with body effect
xm3b outn outp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 as=0.58 ad=0.29 ps=4.58 pd=2.29
xm4a outp outn x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 as=0.58 ad=0.29 ps=4.58 pd=2.29
xm4b outp outn x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 as=0.58 ad=0.29 ps=4.58 pd=2.29
* Each cross-coupled NMOS is two fingers of w=1, drawn vss outn vss outp vss.
xm5a outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.145 ps=2.58 pd=1.29   ; 2 um by 0.5 in all took 0.7 mV off the sigma of w=1 l=0.3; LVT so regeneration starts at a low output
xm5b outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.145 ad=0.145 ps=1.29 pd=1.29
xm6a outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.145 ad=0.145 ps=1.29 pd=1.29
xm6b outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.145 ps=2.58 pd=1.29

* reset to vss while clk is high
xm7 outp clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.145 ad=0.29 ps=1.29 pd=2.58   ; w=1 l=0.3 took 0.2 mV off the sigma of w=0.5 l=0.15
xm8 outn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.145 ad=0.29 ps=1.29 pd=2.58
xm9 x1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.145 ad=0.29 ps=1.29 pd=2.58
xm10 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.145 ad=0.29 ps=1.29 pd=2.58

.ends
