* core dVBE

xcore vdd 0 pbias pcasc ve1 ve8 core

.control
op
.endc
.end
