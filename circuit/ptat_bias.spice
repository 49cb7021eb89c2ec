* PTAT bias

.subckt ptat_bias vdd vss pbias pcasc nbias ncasc vcm loop_o loop_i

* source pair
xsa sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58   ; 0.3 V overdrive for current matching, W*L 256 um2
xsb sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xca ea pcasc sa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; LVT keeps pcasc above ground at ss and -40 C
xcb eb pcasc sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* dVBE across R
* R in six drawn segments, each 10.025 um so that the six heads and bodies add up to the 21.8 kOhm of one w=1 l=66 resistor, which sets 2.5 uA at 27 C
xr1 eb r1 vss sky130_fd_pr__res_high_po w=1 l=10.025
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=10.025
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=10.025
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=10.025
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=10.025
xr6 r5 e8 vss sky130_fd_pr__res_high_po w=1 l=10.025
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* error amplifier
xat tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; half a unit, 1.25 uA tail
xa1 loop_o eb tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58   ; 320 um2 a side, so its offset against the 54 mV across R leaves the bias current 2% sigma; W/L 20 keeps the tail at 0.15 V at 0.82 V input, 1.62 V
xa2 am ea tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58
xa3 am am vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; 32 um2 keeps the load's share of the offset below the pair's
xa4 loop_o am vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcc1 vdd lz vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58   ; 3 x 3.5 pF gate capacitors set the dominant pole
xcc2 vdd lz vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcc3 vdd lz vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
* zero resistor in ten drawn segments of 24.05 um, the 167.5 kOhm of one w=0.5 l=250 resistor, a zero near the pbias pole
xrz1 loop_o z1 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz2 z1 z2 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz3 z2 z3 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz4 z3 z4 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz5 z4 z5 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz6 z5 z6 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz7 z6 z7 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz8 z7 z8 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz9 z8 z9 vss sky130_fd_pr__res_high_po w=0.5 l=24.05
xrz10 z9 lz vss sky130_fd_pr__res_high_po w=0.5 l=24.05

* drive pbias
xdrv pbias loop_i vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; four times the load diode at four times its current, so loop_o matches the diode and the pair sees no systematic offset
xdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58   ; one unit, puts the pbias pole near 100 kHz

* cascode gates
xpc1 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=16 as=0.17 ad=0.17 ps=1.78 pd=1.78   ; weak diode puts pcasc 0.35 V below the cascodes' need
xpc2 pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; quarter unit sink as diode
xnb2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc1 ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; weak diode sets ncasc 0.3 V above the cascodes' need
xnc2 ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

* common-mode reference
xvs vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xvd vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; about 0.57 V at 2.5 uA
xvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; holds vcm against the sampling kicks

* start-up
xs1 sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; weak pull-up in two, about 0.1 uA
xs0 sg vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2 sg nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; a copy of the nbias diode, so sg is released at ss, -40 C and 1.98 V too, where the pull-up is strongest
xs3 vdd sg loop_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; follower lifts the driver gate from the zero-current state
.ends
