* Bipolar core

.subckt bipolar_core vdd vss pbias pcasc ve1 ve8

* source pair
xs1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.58 pd=33.16   ; 0.3 V overdrive and 256 um2 hold the current ratio near 0.3% sigma
xs8 s8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.58 pd=33.16
xc1 ve1 pcasc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=9.16 pd=9.16   ; cascode, keeps the ratio as ve1 and ve8 move 50 mV apart
xc8 ve8 pcasc s8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=9.16 pd=9.16

* centre unit
xq5 vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40   ; W3p40 for 0.2% IS matching

* ring of eight
xq1 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
