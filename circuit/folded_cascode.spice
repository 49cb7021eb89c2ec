* Folded-cascode OTA

.subckt folded_cascode vdd vss inp inn out nbias ncasc pbias pcasc

* steer the tail current
xt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16 as=5.8 ad=11.6 ps=40.58 pd=81.16   ; 2.5 bias units, the gm that settles phi2 at ss and -40 C
x1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=17.4 ad=11.6 ps=121.74 pd=81.16   ; 320 um2 for an offset near 1 mV sigma, in weak inversion with its well on the tail
x2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=11.6 ad=11.6 ps=81.16 pd=81.16

* fold into a cascoded NMOS mirror
* The sinks take their gate from the mirror node, so nbias is not used here.
xn1 f1 m vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=6 as=2.088 ad=1.392 ps=16.14 pd=10.76   ; the mirror's share of the offset falls with L, and the plate swap does not chop it
xn2 f2 m vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=6 as=1.392 ad=1.392 ps=10.76 pd=10.76
xc1 m ncasc f1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; standard Vt holds the fold near 0.17 V at ss and -40 C, so out reaches vcm - 0.3 V there
xc2 out ncasc f2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* source the branch currents
xp1 m pcasc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; half a unit cascode
xp2 out pcasc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 as=1.16 ad=2.32 ps=8.29 pd=16.58   ; half a unit source
xs2 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 as=1.16 ad=2.32 ps=8.29 pd=16.58

* load the output
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2   ; 350 fF holds the phi1 margin above 55 deg over the long mirror's pole, where the second integrator's load is lightest

.ends
