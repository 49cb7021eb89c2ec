* StrongARM comparator

.subckt strongarm_latch vdd vss clk inp inn outp outn

* switch the tail on while clk is low
xm0 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; keeps the tail within 10 mV of vdd at full current

* sense the input
* The pair is LVT because pfet_01v8 has a threshold near 1 V at ss and -40 C, which leaves
* no overdrive at a 0.57 V common mode and 1.62 V.
xm1 x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; 5.6 um2 for 5.8 mV offset sigma; its larger kick is common mode on the matched sum and reference
xm2 x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 as=2.32 ad=2.32 ps=16.58 pd=16.58

* regenerate
xm3 outn outp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; LVT because its source starts near 1 V with body effect
xm4 outp outn x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58   ; LVT so regeneration starts at a low output
xm6 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reset to vss while clk is high
xm7 outp clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm8 outn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm9 x1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm10 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* add wire loads
cw_outp outp vss 1f   ; wire estimate
cw_outn outn vss 1f   ; wire estimate
cw_tail tail vss 0.5f   ; wire estimate

.ends
