* NAND SR latch

.subckt sr_latch vdd vss s_n r_n q qb

* cross-couple two NAND gates
xset s_n qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xreset r_n q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

.ends
